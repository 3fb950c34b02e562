* ============================================================================
* bias.sp    Bias mirror for the LNA and the buffer sink
* ============================================================================

* Every leg is fed from the bench current or from the supply through RT, so the
* network has no state without current and needs no start-up circuit.

.subckt bias IBIAS VBN VCAS VBP VBS VDD VSS

* cascoded replica of one LNA input pair finger, 1/60 of the 6 mA
XM2R    IBIAS   VCAS    REPL  VSS   sg13_lv_nmos  w=4.1667u  l=0.13u  ng=1
XM1R    REPL    IBIAS   VSS   VSS   sg13_lv_nmos  w=4.1667u  l=0.13u  ng=1

* VBN filter, 10 kOhm into the LNA decoupling
XRVBN   IBIAS   VBN     VSS   rppd  w=0.5u       l=19.2u

* bleed reference, 200 uA sink into a diode copy of the bleed
XM1A    VBP     IBIAS   VSS   VSS   sg13_lv_nmos  w=8.333u   l=0.13u  ng=2
XMPD    VBP     VBP     VDD   VDD   sg13_lv_pmos  w=10u      l=0.25u  ng=2

* VCAS sits one cascode Vgs above VBP, so the input devices of the LNA and the
* sink XM1A see nearly the same drain voltage at every corner.
XRT     VDD     VCAS    VSS   rppd  w=0.5u       l=17.3u
XMC     VCAS    VCAS    VBP   VSS   sg13_lv_nmos  w=1u       l=0.13u  ng=1

* buffer sink reference, about 200 uA
XMPS    VBS     VBP     VDD   VDD   sg13_lv_pmos  w=10u      l=0.25u  ng=2
XMBS    VBS     VBS     VSS   VSS   sg13_lv_nmos  w=5u       l=0.5u   ng=1

.ends bias
