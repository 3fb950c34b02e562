narvik switch bench: 5 GHz tone through the chain across two state edges
* ============================================================================
* switch.sp    Whole-chain transient across two state edges
* ============================================================================

.include ../ip/narvik.sp
.include ../ip/lattice.sp
.include ../ip/lna.sp
.include ../ip/lna_core.sp
.include ../ip/lattice_core.sp
.include ../ip/driver.sp
.include ../ip/bias.sp
.include ../ip/buffer.sp
.include ../ip/buffer_core.sp

* The edges stand 15 ns apart and the record 15 ns past the second, with a
* 2 ps largest step, because a shorter gap or tail or a larger step moves the
* settling figure at its fourth digit (doc/failures.rst, note 48).
.param tone_hz    = 5e9
.param tone_volts = 10m
.param rise_at    = 5n
.param fall_at    = 20n
.param edge       = 50p
.param stop_at    = 35n

* supply and bench current
VDD       VDD          0             {vdd}
IBIAS     VDD          IBIAS         100u
VSTANDBY  STANDBY      0             0

* state pin, 50 ps edges through 100 ohm
VSTATE    STATE_SOURCE 0             pulse(0 {vdd} {rise_at} {edge} {edge} {fall_at - rise_at - edge} 1)
RSTATE    STATE_SOURCE STATE         100

* antiphase 50 ohm tone sources
VSOURCEP  SOURCE_P     0             sin(0 {tone_volts} {tone_hz} 0 0 0)
VSOURCEN  SOURCE_N     0             sin(0 {tone_volts} {tone_hz} 0 0 180)
RSOURCEP  SOURCE_P     PAD_INP       50
RSOURCEN  SOURCE_N     PAD_INN       50

* input pads
CPADINP   PAD_INP      0             80f
CPADINN   PAD_INN      0             80f

XNARVIK   PAD_INP PAD_INN PAD_OUTP PAD_OUTN STATE STANDBY IBIAS VDD 0 narvik

* output pads and 50 ohm loads
CPADOUTP  PAD_OUTP     0             80f
CPADOUTN  PAD_OUTN     0             80f
RLOADP    PAD_OUTP     0             50
RLOADN    PAD_OUTN     0             50

.control
save v(pad_outp) v(pad_outn) v(vdd) i(vdd)
tran 2p 35n 0 2p

* edges and idle power
let state_rise_s = 5n
let state_fall_s = 20n
print state_rise_s state_fall_s
let supply_power = -i(vdd) * v(vdd)
meas tran supply_power_w avg supply_power from=1n to=5n

* tone phase in one-nanosecond windows
* Each window holds exactly five cycles, so the product with the carrier
* integrates the output's phase free of the double-frequency term.
let output = v(pad_outp) - v(pad_outn)
let carrier_cos = output * cos(2 * pi * 5e9 * time)
let carrier_sin = output * sin(2 * pi * 5e9 * time)
let window = 0
while window < 67
  let start  = 1n + 0.5n * window
  let finish = start + 1n
  meas tran tone_i_w$&window integ carrier_cos from=$&start to=$&finish
  meas tran tone_q_w$&window integ carrier_sin from=$&start to=$&finish
  let window = window + 1
end
.endc

.end
