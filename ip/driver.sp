* ============================================================================
* driver.sp    Switch gate driver, two-inverter chain
* ============================================================================

* The output drives four switch gates of about 0.24 pF, each through its own
* gate rppd of about 4 kOhm. The driver's own resistance stays near 200 ohm
* so that it adds little to the gate time constant.

.subckt driver IN OUT VDD VSS

* input stage
XPMOS_IN   MIDDLE  IN      VDD  VDD  sg13_lv_pmos  w=3u   l=0.13u  ng=1
XNMOS_IN   MIDDLE  IN      VSS  VSS  sg13_lv_nmos  w=1.5u l=0.13u  ng=1

* output stage, about 200 ohm at slow_cold
XPMOS_OUT  OUT     MIDDLE  VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=4
XNMOS_OUT  OUT     MIDDLE  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2

* wire load
XWIRE_MID  MIDDLE  VSS  cparasitic  c=2f

.ends driver
