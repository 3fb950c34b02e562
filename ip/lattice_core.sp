* ============================================================================
* lattice_core.sp    Lattice switches, MIMs, gate resistors and drivers
* ============================================================================

* STATE low puts the series arms on and the cross arms off (low-pass).
* STATE high swaps them (high-pass). The four arms and the two gate paths are
* exact copies, so the two states differ by 180 degrees only while they stay
* equal. Every switch has its drain on the port node and its source on the
* coil island, because the drain of an even finger count has the smaller
* junction and the port nodes carry the tighter capacitance budget.

.subckt lattice_core AP AN BP BN S1A S1B S2A S2B X1A X1B X2A X2B STATE VDD VSS

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------

* state inversion ahead of the series driver
* The NMOS is 1 um, since the kit's Magic generator draws Metal2 too close
* together on a 0.5 um device.
XPMOS_STATE  STATE_BAR  STATE  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNMOS_STATE  STATE_BAR  STATE  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* complementary drivers
XDRIVE_SERIES  STATE_BAR  GATE_SERIES  VDD  VSS  driver
XDRIVE_CROSS   STATE      GATE_CROSS   VDD  VSS  driver

* ----------------------------------------------------------------------------
* Gate resistors, 6.2 kOhm typical, 5.6 kOhm at bcs
* ----------------------------------------------------------------------------

* Each on gate must float above 2 GHz (0.21 pF is 380 ohm there). Its loss
* through the gate falls as Rg rises, while settling takes about 1.5 Rg Cg,
* which is 2.2 ns at wcs.
XGATE_S1A  GATE_SERIES  GS1A  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_S1B  GATE_SERIES  GS1B  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_S2A  GATE_SERIES  GS2A  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_S2B  GATE_SERIES  GS2B  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_X1A  GATE_CROSS   GX1A  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_X1B  GATE_CROSS   GX1B  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_X2A  GATE_CROSS   GX2A  VSS  rppd  w=0.5u  l=12u  b=0
XGATE_X2B  GATE_CROSS   GX2B  VSS  rppd  w=0.5u  l=12u  b=0

* ----------------------------------------------------------------------------
* Switches, 130 um in 34 fingers
* ----------------------------------------------------------------------------

* Ron is 4.9 ohm at tt and 6.8 ohm at slow_hot. Off, each switch gives about
* 23 fF across and 34 fF of drain junction to VSS. A wider switch buys little
* Ron, since the coil's 4.7 ohm and the gate loss dominate, and its junctions
* cost input match.

* series arm 1, AP to BP
XSWITCH_S1A  AP  GS1A  S1A  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34
XSWITCH_S1B  BP  GS1B  S1B  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34

* series arm 2, AN to BN
XSWITCH_S2A  AN  GS2A  S2A  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34
XSWITCH_S2B  BN  GS2B  S2B  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34

* cross arm 1, AP to BN
XSWITCH_X1A  AP  GX1A  X1A  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34
XSWITCH_X1B  BN  GX1B  X1B  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34

* cross arm 2, AN to BP
XSWITCH_X2A  AN  GX2A  X2A  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34
XSWITCH_X2B  BP  GX2B  X2B  VSS  sg13_lv_nmos  w=130u  l=0.13u  ng=34

* ----------------------------------------------------------------------------
* Switch MIMs, 20 fF each
* ----------------------------------------------------------------------------

* Cmim plus Coff is about 43 fF, and two in series give a 21 fF arm
* capacitor. The island's own 54 fF to VSS and the port capacitance make up
* the rest of the cross capacitance. The bottom plate faces the island, which
* keeps it off the port. The plates' and wires' own capacitance inside the
* core comes from extraction of layout/lattice_core.tcl.
XMIM_S1A  AP  S1A  cap_cmim  w=3.6u  l=3.6u
XMIM_S1B  BP  S1B  cap_cmim  w=3.6u  l=3.6u
XMIM_S2A  AN  S2A  cap_cmim  w=3.6u  l=3.6u
XMIM_S2B  BN  S2B  cap_cmim  w=3.6u  l=3.6u
XMIM_X1A  AP  X1A  cap_cmim  w=3.6u  l=3.6u
XMIM_X1B  BN  X1B  cap_cmim  w=3.6u  l=3.6u
XMIM_X2A  AN  X2A  cap_cmim  w=3.6u  l=3.6u
XMIM_X2B  BP  X2B  cap_cmim  w=3.6u  l=3.6u

* ----------------------------------------------------------------------------
* Island discharge, 20 kOhm typical
* ----------------------------------------------------------------------------

* An off arm's island is left near -0.12 V by the falling gate's overlap
* charge and has no other DC path. The island rppd halves that within about
* 5 ns at slow_cold, which leaves the phase within 0.03 degree, while costing
* under 0.05 dB of loss in the off arm.
XBLEED_S1A  S1A  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_S1B  S1B  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_S2A  S2A  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_S2B  S2B  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_X1A  X1A  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_X1B  X1B  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_X2A  X2A  VSS  VSS  rppd  w=0.5u  l=40u  b=0
XBLEED_X2B  X2B  VSS  VSS  rppd  w=0.5u  l=40u  b=0

.ends lattice_core
