* ============================================================================
* bias.sp    Bias mirror for the LNA and the buffer sink
* ============================================================================

* A replica loop holds the PMOS reference XMPD at the current of a Widlar leg
* with its drain at the VBS level, so every PMOS on VBP (bleed, VCAS feed, VBS
* feed) copies it with nearly its own drain voltage at every corner. The loop
* compares PY with IBIAS, whose diode is half of the VBS diode at the same
* current density.
*
* The block is drawn in layout/bias.tcl, and the capacitance of its plates
* and wires comes from extraction.
*
* The Widlar leg's rppd makes the reference rise where the LNA's gm times
* resistance falls: by 12% hot with bcs passives and 5% at slow_hot, against
* 3% at tt, where alone the supply power is held. It falls 6% at slow_cold.
*
* STANDBY high pulls IBIAS, PY, VCAS and VBS to VSS and VBP to VDD, so the
* Widlar leg, the replica amplifier and every copy carry nothing. The bench
* current keeps flowing, into the IBIAS switch. VFOLLOW is the buffer's
* follower-gate supply, VDD when active and VSS in standby.

.subckt bias IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD VSS

* bench current diode, half of the VBS diode
XMN0    IBIAS   IBIAS   VSS   VSS     sg13_lv_nmos  w=4u      l=0.3u   ng=1

* Widlar leg, twice the bench diode over 0.57 kOhm, about 103 uA at tt
XMN1    PY      IBIAS   SW    VSS     sg13_lv_nmos  w=8u      l=0.3u   ng=2
XRW     SW      VSS     VSS   rppd    w=1u          l=2.05u

* PMOS reference, one bleed finger at the Widlar current
XMPD    PY      VBP     VDD   VDD     sg13_lv_pmos  w=3.6u    l=0.18u  ng=1

* replica amplifier, drives VBP until PY equals IBIAS
XMA     AMP_A   PY      TAIL  VSS     sg13_lv_nmos  w=8u      l=0.5u   ng=1
XMB     VBP     IBIAS   TAIL  VSS     sg13_lv_nmos  w=8u      l=0.5u   ng=1
XMPA    AMP_A   AMP_A   VDD   VDD     sg13_lv_pmos  w=6u      l=0.5u   ng=1
XMPB    VBP     AMP_A   VDD   VDD     sg13_lv_pmos  w=6u      l=0.5u   ng=1
XRT     TAIL    VSS     VSS   rppd    w=0.5u        l=2.88u

* loop compensation, 2 pF on VBP
XCVBP   VBP     VDD     cap_cmim      w=36.5u       l=36.5u

* VCAS, cascode replica on 6 kOhm, cascode source near 0.3 V
* 6 kOhm splits the stack's margin between the input device at slow_hot_bcs
* and the cascode at fast_hot, where the drain sits lowest.
XMPC    VCAS    VBP     VDD   VDD     sg13_lv_pmos  w=1.8u    l=0.18u  ng=1
XMC     VCAS    VCAS    VCS   VSS     sg13_lv_nmos  w=1.4u    l=0.13u  ng=1
XRC     VCS     VSS     VSS   rppd    w=0.5u        l=11.5u

* buffer sink reference, two reference fingers into the VBS diode
XMPS    VBS     VBP     VDD   VDD     sg13_lv_pmos  w=7.2u    l=0.18u  ng=2
XMBS    VBS     VBS     VSS   VSS     sg13_lv_nmos  w=8u      l=0.3u   ng=2

* follower-gate supply, STANDBY inverted
* It feeds only the buffer's 20 kOhm gate resistors, so a small inverter
* carries their gate current.
XMFN    VFOLLOW STANDBY VSS   VSS     sg13_lv_nmos  w=1u      l=0.13u  ng=1
XMFP    VFOLLOW STANDBY VDD   VDD     sg13_lv_pmos  w=2u      l=0.13u  ng=1

* standby switches
* IBIAS's switch sinks the bench current at a few tens of mV.
XMSI    IBIAS   STANDBY VSS   VSS     sg13_lv_nmos  w=2u      l=0.13u  ng=1
XMSY    PY      STANDBY VSS   VSS     sg13_lv_nmos  w=0.5u    l=0.13u  ng=1
XMSC    VCAS    STANDBY VSS   VSS     sg13_lv_nmos  w=1u      l=0.13u  ng=1
XMSS    VBS     STANDBY VSS   VSS     sg13_lv_nmos  w=1u      l=0.13u  ng=1
XMSP    VBP     VFOLLOW VDD   VDD     sg13_lv_pmos  w=2u      l=0.13u  ng=1

.ends bias
