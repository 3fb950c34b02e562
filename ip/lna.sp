* ============================================================================
* lna.sp    Differential resistive-feedback cascode LNA
* ============================================================================

.include ../models/coil.sp

* RF runs from the cascode drain straight to the gate, so each input device is
* self-biased at its own drain level and the two bleeds set the current.

.subckt lna INP INN OUTP OUTN VCAS VBP VDD VSS

* input coil, absorbs pad and gate capacitance
* 1.2 nH holds Sdd11 at slow_hot and slow_cold with the 1.36 nH output coil.
XLGP    INP     INP_A   coil          l=1.2n
XLGN    INN     INN_A   coil          l=1.2n

* input MIM, 6 pF, bottom plate on the gate side
XCINP   INP_A   GATEP   cap_cmim      w=63.2u   l=63.2u
XCINN   INN_A   GATEN   cap_cmim      w=63.2u   l=63.2u
XCBINP  GATEP   VSS     cparasitic    c=35f
XCBINN  GATEN   VSS     cparasitic    c=35f

* input devices, 300 um for 63 mS at slow_hot within the input capacitance
XM1P    CASP    GATEP   VSS   VSS     sg13_lv_nmos  w=300u  l=0.13u  ng=70
XM1N    CASN    GATEN   VSS   VSS     sg13_lv_nmos  w=300u  l=0.13u  ng=70

* cascodes, 300 um keeps Vdsat near 0.2 V at fast_cold
XM2P    DRAINP  VCAS    CASP  VSS     sg13_lv_nmos  w=300u  l=0.13u  ng=48
XM2N    DRAINN  VCAS    CASN  VSS     sg13_lv_nmos  w=300u  l=0.13u  ng=48

* drain bleed, 40 fingers of the bias reference, about 4.1 mA at tt
* Its drain capacitance and output conductance load the output, so it carries
* only what the cascode needs.
XMBP    DRAINP  VBP     VDD   VDD     sg13_lv_pmos  w=144u  l=0.18u  ng=40
XMBN    DRAINN  VBP     VDD   VDD     sg13_lv_pmos  w=144u  l=0.18u  ng=40

* cascode-source bleed, 30 fingers, about 3.3 mA at tt
* Current fed at the cascode source adds gm to the input device without loading
* the drain, and it has some 0.8 V of headroom at 1.08 V.
XMBCP   CASP    VBP     VDD   VDD     sg13_lv_pmos  w=108u  l=0.18u  ng=30
XMBCN   CASN    VBP     VDD   VDD     sg13_lv_pmos  w=108u  l=0.18u  ng=30

* feedback, about 360 ohm, DC-coupled
XRFP    DRAINP  GATEP   VSS   rppd    w=2u      l=2.54u
XRFN    DRAINN  GATEN   VSS   rppd    w=2u      l=2.54u

* series output coil, tunes out the drain capacitance
* 1.36 nH moves the drain-to-lattice peak toward 8 GHz, where gain is least.
XLOP    DRAINP  COILP   coil          l=1.36n
XLON    DRAINN  COILN   coil          l=1.36n

* output MIM, 6 pF, bottom plate on the coil side
XCOUTP  OUTP    COILP   cap_cmim      w=63.2u   l=63.2u
XCOUTN  OUTN    COILN   cap_cmim      w=63.2u   l=63.2u
XCBOP   COILP   VSS     cparasitic    c=35f
XCBON   COILN   VSS     cparasitic    c=35f

* bias decoupling, 2 pF each
XDCAS   VCAS    VSS     cap_cmim      w=36.5u   l=36.5u
XDVBP   VBP     VDD     cap_cmim      w=36.5u   l=36.5u
XCBCAS  VCAS    VSS     cparasitic    c=14f
XCBVBP  VDD     VSS     cparasitic    c=14f

* wire loads
XWAP    INP_A   VSS     cparasitic    c=8f
XWAN    INN_A   VSS     cparasitic    c=8f
XWGP    GATEP   VSS     cparasitic    c=5f
XWGN    GATEN   VSS     cparasitic    c=5f
XWDP    DRAINP  VSS     cparasitic    c=8f
XWDN    DRAINN  VSS     cparasitic    c=8f
XWCP    CASP    VSS     cparasitic    c=5f
XWCN    CASN    VSS     cparasitic    c=5f
XWOP    OUTP    VSS     cparasitic    c=5f
XWON    OUTN    VSS     cparasitic    c=5f

.ends lna
