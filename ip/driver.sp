* ============================================================================
* driver.sp    Switch gate driver, two-inverter chain
* ============================================================================

* The output drives four switch gates of about 0.21 pF, each through its own
* gate rppd of about 6 kOhm. The rppd sets the gate time constant, and the
* driver's own edge stays near 0.1 ns at slow_cold.

.subckt driver IN OUT VDD VSS

* input stage
XPMOS_IN   MIDDLE  IN      VDD  VDD  sg13_lv_pmos  w=3u   l=0.13u  ng=1
XNMOS_IN   MIDDLE  IN      VSS  VSS  sg13_lv_nmos  w=1.5u l=0.13u  ng=1

* output stage
XPMOS_OUT  OUT     MIDDLE  VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=4
XNMOS_OUT  OUT     MIDDLE  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2

.ends driver
