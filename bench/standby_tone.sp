narvik standby tone bench: 5 GHz tone through the chain, state 1
* ============================================================================
* standby_tone.sp    Short 5 GHz tone after wake-up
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

* The standby bench runs it twice. The reference starts from the active
* operating point, and the wake run from .ic cards that hold every judged
* node at its value one wake-up time after STANDBY fell. Both read the tone
* in the same window, so the tone's own start cancels.
.param tone_hz    = 5e9
.param tone_volts = 10m

* supply and bench current
VDD       VDD          0             {vdd}
VBENCH    BENCH        0             {vdd}
IBIAS     BENCH        IBIAS         100u

* active, state 1
VSTANDBY  STANDBY      0             0
VSTATE    STATE_SOURCE 0             {vdd}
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
save v(pad_outp) v(pad_outn)

* A 4 ps step gave the errors of a 2 ps one within 0.002 dB and 0.002
* degree at slow_cold on the schematic, at half the time.
tran 4p 3n 0 4p

* tone phasor over ten whole cycles
let output      = v(pad_outp) - v(pad_outn)
let carrier_cos = output * cos(2 * pi * 5e9 * time)
let carrier_sin = output * sin(2 * pi * 5e9 * time)
meas tran tone_i integ carrier_cos from=1n to=3n
meas tran tone_q integ carrier_sin from=1n to=3n
.endc

.end
