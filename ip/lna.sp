* ============================================================================
* lna.sp    Differential LNA, drawn core and six coils
* ============================================================================

.include ../models/coil.sp

.subckt lna INP INN OUTP OUTN VCAS VBP VDD VSS

* input coil, absorbs pad and gate capacitance
* 1.2 nH with the feedback, output and link coils holds Sdd11 near -9.5 dB
* at slow_hot; less lifts 8 GHz a little and costs noise at 5 GHz.
XLGP    INP     INP_A   coil          l=1.2n
XLGN    INN     INN_A   coil          l=1.2n

* core
XCORE   INP_A INN_A DRAINP DRAINN FEEDBACKP FEEDBACKN COILP COILN OUTP OUTN VCAS VBP VDD VSS  lna_core

* feedback coil, drain to the feedback rppd
* It weakens the feedback toward 8 GHz, which lifts the LNA's gain there and
* lowers its noise referred to the input. With the 2.25 um rppd it holds the
* LNA's Rollett K at 1.12 near 9 GHz at fast_cold, and 3 nH with a 2.2 um
* rppd took it to 1.07.
XLFP    DRAINP  FEEDBACKP coil        l=2.85n
XLFN    DRAINN  FEEDBACKN coil        l=2.85n

* series output coil, tunes out the drain capacitance
* 2.3 nH sets the drain-to-lattice peak near 8 GHz with the drawn drain and
* the lattice's port, where the chain's gain is least.
XLOP    DRAINP  COILP   coil          l=2.3n
XLON    DRAINN  COILN   coil          l=2.3n

* wire loads of the links to the coils
XWAP    INP_A   VSS     cparasitic    c=8f
XWAN    INN_A   VSS     cparasitic    c=8f
XWDP    DRAINP  VSS     cparasitic    c=8f
XWDN    DRAINN  VSS     cparasitic    c=8f

.ends lna
