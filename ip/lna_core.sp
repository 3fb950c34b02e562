* ============================================================================
* lna_core.sp    LNA devices, MIMs and feedback without coils
* ============================================================================

* RF runs from the cascode drain through the feedback coil and rppd to the
* gate, so each input device is self-biased at its own drain level and the
* two bleeds set the current. The six coils stay outside the drawn core, in
* ip/lna.sp. The core is drawn in layout/lna_core.tcl, so the plates' and
* wires' own capacitance comes from its extraction.

.subckt lna_core INP INN DRAINP DRAINN FEEDBACKP FEEDBACKN COILP COILN OUTP OUTN VCAS VBP VDD VSS

* input MIM, 6 pF, bottom plate on the gate side
XCINP   INP     GATEP   cap_cmim      w=63.2u   l=63.2u
XCINN   INN     GATEN   cap_cmim      w=63.2u   l=63.2u

* input devices, 300 um for 63 mS at slow_hot within the input capacitance
* Drawn 300.3 um: the kit's generator centres each finger, so 300 um in 70
* fingers (4.2857 um) moves to 4.29 um on the 10 nm grid.
XM1P    CASP    GATEP   VSS   VSS     sg13_lv_nmos  w=300.3u  l=0.13u  ng=70
XM1N    CASN    GATEN   VSS   VSS     sg13_lv_nmos  w=300.3u  l=0.13u  ng=70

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

* feedback, about 320 ohm, DC-coupled through the feedback coil
* 2.25 um in place of 2.54 um lowers the gain at 2 GHz, where the chain has
* most, and so flattens the band.
XRFP    FEEDBACKP GATEP VSS   rppd    w=2u      l=2.25u   b=0
XRFN    FEEDBACKN GATEN VSS   rppd    w=2u      l=2.25u   b=0

* output MIM, 6 pF, bottom plate on the coil side
XCOUTP  OUTP    COILP   cap_cmim      w=63.2u   l=63.2u
XCOUTN  OUTN    COILN   cap_cmim      w=63.2u   l=63.2u

* bias decoupling, 2 pF each
XDCAS   VCAS    VSS     cap_cmim      w=36.5u   l=36.5u
XDVBP   VBP     VDD     cap_cmim      w=36.5u   l=36.5u

.ends lna_core
