* ============================================================================
* buffer.sp    Output buffer, drawn core and two link coils
* ============================================================================

.include ../models/coil.sp

.subckt buffer INP INN OUTP OUTN VBS VFOLLOW VDD VSS

* link coil, lattice port to termination
* The lattice's drawn port and the buffer's input make a pi section with it
* at 80 ohm a side, whose cutoff falls near 12 GHz by hand. With the LNA's
* output coil it lifts the chain's Sdd21 at 8 GHz.
XLINKP  INP     CORE_INP  coil        l=2.4n
XLINKN  INN     CORE_INN  coil        l=2.4n

* drawn core
XCORE   CORE_INP CORE_INN OUTP OUTN VBS VFOLLOW VDD VSS  buffer_core

* wire loads of the links to the coils
XWIP    CORE_INP  VSS     cparasitic  c=8f
XWIN    CORE_INN  VSS     cparasitic  c=8f

.ends buffer
