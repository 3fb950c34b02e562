* ============================================================================
* lna.sp    Differential LNA, drawn core and four coils
* ============================================================================

.include ../models/coil.sp

.subckt lna INP INN OUTP OUTN VCAS VBP VDD VSS

* input coil, absorbs pad and gate capacitance
* 1.2 nH holds Sdd11 at slow_hot and slow_cold with the 1.36 nH output coil.
XLGP    INP     INP_A   coil          l=1.2n
XLGN    INN     INN_A   coil          l=1.2n

* core
XCORE   INP_A INN_A DRAINP DRAINN COILP COILN OUTP OUTN VCAS VBP VDD VSS  lna_core

* series output coil, tunes out the drain capacitance
* 1.36 nH moves the drain-to-lattice peak toward 8 GHz, where gain is least.
XLOP    DRAINP  COILP   coil          l=1.36n
XLON    DRAINN  COILN   coil          l=1.36n

* wire loads of the links to the coils
XWAP    INP_A   VSS     cparasitic    c=8f
XWAN    INN_A   VSS     cparasitic    c=8f
XWDP    DRAINP  VSS     cparasitic    c=8f
XWDN    DRAINN  VSS     cparasitic    c=8f

.ends lna
