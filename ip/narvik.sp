* ============================================================================
* narvik.sp    Receive chain with the 180-degree lattice bit
* ============================================================================

.subckt narvik INP INN OUTP OUTN STATE IBIAS VDD VSS

* bias network
XBIAS     IBIAS VCAS VBP VBS VDD VSS                         bias

* low-noise amplifier
XLNA      INP INN LATTICE_AP LATTICE_AN VCAS VBP VDD VSS     lna

* phase bit
XLATTICE  LATTICE_AP LATTICE_AN LATTICE_BP LATTICE_BN STATE VDD VSS lattice

* output buffer
XBUFFER   LATTICE_BP LATTICE_BN OUTP OUTN VBS VDD VSS        buffer

* wire loads of the links between blocks
XWIRE_LNA_P     LATTICE_AP  VSS  cparasitic  c=5f
XWIRE_LNA_N     LATTICE_AN  VSS  cparasitic  c=5f
XWIRE_BUFFER_P  LATTICE_BP  VSS  cparasitic  c=5f
XWIRE_BUFFER_N  LATTICE_BN  VSS  cparasitic  c=5f
XWIRE_OUT_P     OUTP        VSS  cparasitic  c=5f
XWIRE_OUT_N     OUTN        VSS  cparasitic  c=5f

.ends narvik
