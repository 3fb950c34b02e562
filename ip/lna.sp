* ============================================================================
* lna.sp    Differential LNA, drawn core and four coils
* ============================================================================

.include ../models/coil.sp

.subckt lna INP INN OUTP OUTN VCAS VBP VDD VSS

* input coil, absorbs pad and gate capacitance
* 1.1 nH with the 2 nH output and link coils holds Sdd11 near -8.5 dB at
* slow_hot and keeps the noise figure at 5 GHz; 1.0 nH lifts 8 GHz a little
* more and costs 0.04 dB of noise at 5 GHz.
XLGP    INP     INP_A   coil          l=1.1n
XLGN    INN     INN_A   coil          l=1.1n

* core
XCORE   INP_A INN_A DRAINP DRAINN COILP COILN OUTP OUTN VCAS VBP VDD VSS  lna_core

* series output coil, tunes out the drain capacitance
* 2 nH sets the drain-to-lattice peak near 8 GHz with the drawn drain
* (about 110 fF) and port (155 to 165 fF), where the chain's gain is least.
XLOP    DRAINP  COILP   coil          l=2.0n
XLON    DRAINN  COILN   coil          l=2.0n

* wire loads of the links to the coils
XWAP    INP_A   VSS     cparasitic    c=8f
XWAN    INN_A   VSS     cparasitic    c=8f
XWDP    DRAINP  VSS     cparasitic    c=8f
XWDN    DRAINN  VSS     cparasitic    c=8f

.ends lna
