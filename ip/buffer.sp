* ============================================================================
* buffer.sp    Output buffer, drawn core and two link coils
* ============================================================================

.include ../models/coil.sp

.subckt buffer INP INN OUTP OUTN VBS VDD VSS

* link coil, lattice port to termination
* The lattice's drawn port (155 to 165 fF) and the buffer's input make a pi
* section with it at 80 ohm a side. 2 nH lifts the chain's Sdd21 at 8 GHz by
* about 2 dB at slow_hot together with the LNA's 2 nH output coil, and its
* cutoff stays above the band.
XLINKP  INP     CORE_INP  coil        l=2n
XLINKN  INN     CORE_INN  coil        l=2n

* drawn core
XCORE   CORE_INP CORE_INN OUTP OUTN VBS VDD VSS  buffer_core

* wire loads of the links to the coils
XWIP    CORE_INP  VSS     cparasitic  c=8f
XWIN    CORE_INN  VSS     cparasitic  c=8f

.ends buffer
