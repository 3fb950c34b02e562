* ============================================================================
* lna.sp    Differential resistive-feedback cascode LNA
* ============================================================================

.include ../models/coil.sp

* RF is taken from OUTP/OUTN, behind the output MIM, so both of its ends sit at
* 0 V and no feedback MIM is needed. A 10 pF feedback MIM would put about 1 pF
* of bottom plate in the middle of the loop.

.subckt lna INP INN OUTP OUTN VBN VCAS VBP VDD VSS

* input coil, absorbs pad and gate capacitance
XLGP    INP     INP_A   coil        l=1.3n
XLGN    INN     INN_A   coil        l=1.3n

* input MIM, bottom plate on the gate side
XCINP   INP_A   GATEP   cap_cmim    w=25.8u   l=25.8u
XCINN   INN_A   GATEN   cap_cmim    w=25.8u   l=25.8u
XCBINP  GATEP   VSS     cparasitic  c=100f
XCBINN  GATEN   VSS     cparasitic  c=100f

* gate bias, 20 kOhm from VBN
XRBP    VBN     GATEP   VSS   rppd  w=0.5u    l=38.5u
XRBN    VBN     GATEN   VSS   rppd  w=0.5u    l=38.5u

* input devices, 60 fingers to match the bias replica
XM1P    CASP    GATEP   VSS   VSS   sg13_lv_nmos  w=250u  l=0.13u  ng=60
XM1N    CASN    GATEN   VSS   VSS   sg13_lv_nmos  w=250u  l=0.13u  ng=60

* cascodes
XM2P    DRAINP  VCAS    CASP  VSS   sg13_lv_nmos  w=250u  l=0.13u  ng=60
XM2N    DRAINN  VCAS    CASN  VSS   sg13_lv_nmos  w=250u  l=0.13u  ng=60

* load, about 400 ohm carrying about 1 mA
XRLP    VDD     DRAINP  VSS   rppd  w=4u      l=5.85u
XRLN    VDD     DRAINN  VSS   rppd  w=4u      l=5.85u

* bleed, 58 x 5 um, 29 times the bias reference
XMBP    DRAINP  VBP     VDD   VDD   sg13_lv_pmos  w=290u  l=0.25u  ng=58
XMBN    DRAINN  VBP     VDD   VDD   sg13_lv_pmos  w=290u  l=0.25u  ng=58

* output MIM, bottom plate on the drain side
XCOUTP  OUTP    DRAINP  cap_cmim    w=31.6u   l=31.6u
XCOUTN  OUTN    DRAINN  cap_cmim    w=31.6u   l=31.6u
XCBOP   DRAINP  VSS     cparasitic  c=150f
XCBON   DRAINN  VSS     cparasitic  c=150f

* feedback, about 285 ohm
XRFP    OUTP    INP_A   VSS   rppd  w=2u      l=1.92u
XRFN    OUTN    INN_A   VSS   rppd  w=2u      l=1.92u

* bias decoupling
XDCAS   VCAS    VSS     cap_cmim    w=36.5u   l=36.5u
XDVBP   VBP     VDD     cap_cmim    w=36.5u   l=36.5u
XDVBN   VBN     VSS     cap_cmim    w=36.5u   l=36.5u

* wire loads
XWAP    INP_A   VSS     cparasitic  c=8f
XWAN    INN_A   VSS     cparasitic  c=8f
XWDP    DRAINP  VSS     cparasitic  c=8f
XWDN    DRAINN  VSS     cparasitic  c=8f
XWOP    OUTP    VSS     cparasitic  c=5f
XWON    OUTN    VSS     cparasitic  c=5f

.ends lna
