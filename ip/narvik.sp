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

.ends narvik
