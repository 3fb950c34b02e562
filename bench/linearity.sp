narvik linearity bench: stepped 5 GHz tone and two tones, state 0
* ============================================================================
* linearity.sp    Compression staircase and two-tone window of the chain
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

* The first transient steps the 5 GHz tone every 2 ns, ten whole periods, at
* a zero crossing of the tone, and meas/linearity.tcl reads the last 1 ns of
* each step. The second holds two tones of -36 dBm each for 12 ns and the
* reader takes 2 to 12 ns, 50 and 51 whole periods. Levels are available
* power from the 100 ohm differential source in dBm. The lattice's states
* differ only in which matched arms conduct, and state 1 gives the same
* figures to seven digits on the schematic, so state 0 stands for both.
.param tone_hz    = 5e9
.param upper_hz   = 5.1e9
.param two_tone   = 0
.param tone_dbm   = -36

* source amplitude of one side
* Each side's amplitude A into 50 ohm is an open-circuit differential peak
* of 2A, so P = (2A)^2 / 800 W.
.func side_volts(dbm) = {0.5 * sqrt(0.8 * pow(10, dbm / 10))}

* staircase levels
* One small-signal step, then steps that bracket the 1 dB point at every
* corner that the rows name, from -13.7 to -12.5 dBm on the extracted chain.
.param level_00   = {side_volts(-40)}
.param level_01   = {side_volts(-20)}
.param level_02   = {side_volts(-16)}
.param level_03   = {side_volts(-15)}
.param level_04   = {side_volts(-14)}
.param level_05   = {side_volts(-13)}
.param level_06   = {side_volts(-12)}
.param level_07   = {side_volts(-11)}
.param level_08   = {side_volts(-10)}
.param tone_volts = {side_volts(tone_dbm) * two_tone}
.param stair_on   = {1 - two_tone}

* supply and bench current
VDD       VDD          0             {vdd}
IBIAS     VDD          IBIAS         100u
VSTANDBY  STANDBY      0             0

* state pin low through 100 ohm
VSTATE    STATE_SOURCE 0             0
RSTATE    STATE_SOURCE STATE         100

* staircase envelope, 1 ps edges at the tone's zero crossings
BSTAIR    STAIR        0             V = {stair_on} * pwl(time,
+ 0,        {level_00},  1.9995n,  {level_00},
+ 2.0005n,  {level_01},  3.9995n,  {level_01},
+ 4.0005n,  {level_02},  5.9995n,  {level_02},
+ 6.0005n,  {level_03},  7.9995n,  {level_03},
+ 8.0005n,  {level_04},  9.9995n,  {level_04},
+ 10.0005n, {level_05},  11.9995n, {level_05},
+ 12.0005n, {level_06},  13.9995n, {level_06},
+ 14.0005n, {level_07},  15.9995n, {level_07},
+ 16.0005n, {level_08},  18n,      {level_08})

* two-tone envelope, a 1 ns raised-cosine start
* An abrupt start rings long enough to move the intercept read from 1 ns by
* 0.4 dB. With the ramp, any window from 1.5 ns gives it within 0.05 dB.
BRAMP     RAMP         0             V = {tone_volts} * 0.5 * (1 - cos(pi * min(time, 1n) / 1n))

* antiphase 50 ohm sources, staircase or two tones
BSOURCEP  SOURCE_P     0             V = v(stair) * sin(2 * pi * {tone_hz} * time)
+ + v(ramp) * (sin(2 * pi * {tone_hz} * time) + sin(2 * pi * {upper_hz} * time))
BSOURCEN  SOURCE_N     0             V = -v(stair) * sin(2 * pi * {tone_hz} * time)
+ - v(ramp) * (sin(2 * pi * {tone_hz} * time) + sin(2 * pi * {upper_hz} * time))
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
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(source_p) v(source_n) v(pad_outp) v(pad_outn)

* schedule for the reader
let step_count       = 9
let step_s           = 2n
let settle_s         = 1n
let two_tone_start_s = 2n
let two_tone_s       = 10n
print step_count step_s settle_s two_tone_start_s two_tone_s

* staircase
* A 4 ps largest step gives the compression and intercept points of a 1 ps
* one within 0.03 dB at a third of the steps.
tran 4p 18n 0 4p
let emf    = v(source_p) - v(source_n)
let output = v(pad_outp) - v(pad_outn)
wrdata linearity_steps.txt emf output

* two tones
alterparam two_tone = 1
reset
tran 4p 12n 0 4p
let emf    = v(source_p) - v(source_n)
let output = v(pad_outp) - v(pad_outn)
wrdata linearity_two_tone.txt emf output
.endc

.end
