narvik model bench: lattice block transient across two state edges
* ============================================================================
* latency.sp    State-edge latency of the lattice with its coils
* ============================================================================

* The lattice block between the lattice bench's 80-ohm terminations carries a
* 5 GHz tone while STATE rises at 2 ns and falls at 8 ns through 100 ohm.
* The model's latency is the time from the STATE pin's mid-swing to the
* instant when the output phasor passes through zero on its way to the new
* state, which the model bench finds from the written output.

.include ../../ip/lattice.sp
.include ../../ip/lattice_core.sp
.include ../../ip/driver.sp

.param tone_hz    = 5e9
.param tone_volts = 10m
.param rise_at    = 2n
.param fall_at    = 8n
.param edge       = 50p

* supplies
VSUPPLY  VDD  0  {vdd}
VGROUND  VSS  0  0

* state pin, 50 ps edges through 100 ohm
VSTATE   STATE_SOURCE  0      pulse(0 {vdd} {rise_at} {edge} {edge} {fall_at - rise_at - edge} 1)
RSTATE   STATE_SOURCE  STATE  100

* antiphase 80 ohm tone sources
VSOURCE_P  SOURCE_P  0   sin(0 {tone_volts} {tone_hz} 0 0 0)
VSOURCE_N  SOURCE_N  0   sin(0 {tone_volts} {tone_hz} 0 0 180)
RSOURCE_P  SOURCE_P  AP  80
RSOURCE_N  SOURCE_N  AN  80

* LNA output stand-in
CLNA_P  AP  0  60f
CLNA_N  AN  0  60f

XLATTICE  AP AN BP BN STATE VDD VSS  lattice

* buffer input stand-in and 80 ohm loads
CBUFFER_P  BP  0  60f
CBUFFER_N  BN  0  60f
RLOAD_P    BP  0  80
RLOAD_N    BN  0  80

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(bp) v(bn) v(state)
tran 1p 14n 0 5p
linearize v(bp) v(bn) v(state)
let output = v(bp) - v(bn)
let state_pin = v(state)
wrdata latency.txt output state_pin
.endc

.end
