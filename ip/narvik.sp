* ============================================================================
* narvik.sp    Receive chain with the 180-degree lattice bit
* ============================================================================

.subckt narvik INP INN OUTP OUTN STATE STANDBY IBIAS VDD VSS

* bias network
XBIAS     IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD VSS         bias

* low-noise amplifier
XLNA      INP INN LATTICE_AP LATTICE_AN VCAS VBP VDD VSS     lna

* phase bit
XLATTICE  LATTICE_AP LATTICE_AN LATTICE_BP LATTICE_BN STATE VDD VSS lattice

* output buffer
XBUFFER   LATTICE_BP LATTICE_BN OUTP OUTN VBS VFOLLOW VDD VSS buffer

* wire loads of the links between blocks
XLINK_LATTICE_IN   LATTICE_AP LATTICE_AN VSS   link_load
XLINK_LATTICE_OUT  LATTICE_BP LATTICE_BN VSS   link_load
XLINK_OUTPUT       OUTP       OUTN       VSS   link_load

.ends narvik

* estimated wire load of one differential link
* The model bench's block runs place the same loads at the LNA's and the
* buffer's ports, so every link load counts once in the model too.
.subckt link_load P N VSS
XWIREP  P  VSS  cparasitic  c=5f
XWIREN  N  VSS  cparasitic  c=5f
.ends link_load
