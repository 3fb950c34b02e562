narvik noise bench: input-referred noise of both states from 2 to 8 GHz
* ============================================================================
* noise.sp    Chain noise figure of both states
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

.param state_sel = 0

* supply and bench current
VDD       VDD          0             {vdd}
IBIAS     VDD          IBIAS         100u
VSTANDBY  STANDBY      0             0

* state pin through 100 ohm
VSTATE    STATE_SOURCE 0             {vdd * state_sel}
RSTATE    STATE_SOURCE STATE         100

* antiphase 50 ohm sources
* Source and load resistors are noiseless, so the input-referred noise is the
* chain's own and the 290 K reference enters only in the noise-figure formula.
VSOURCEP  SOURCE_P     0             dc 0 ac 0.5 0
VSOURCEN  SOURCE_N     0             dc 0 ac 0.5 180
RSOURCEP  SOURCE_P     PAD_INP       50            noisy=0
RSOURCEN  SOURCE_N     PAD_INN       50            noisy=0

* input pads
CPADINP   PAD_INP      0             80f
CPADINN   PAD_INN      0             80f

XNARVIK   PAD_INP PAD_INN PAD_OUTP PAD_OUTN STATE STANDBY IBIAS VDD 0 narvik

* output pads and noiseless loads
CPADOUTP  PAD_OUTP     0             80f
CPADOUTN  PAD_OUTN     0             80f
RLOADP    PAD_OUTP     0             50            noisy=0
RLOADN    PAD_OUTN     0             50            noisy=0

.control
let state_index = 0

* band sweep and two one-point runs a state
* The gain from one source of the antiphase pair to the differential output
* equals the gain per volt of differential EMF, so the input-referred noise
* is referred to the 100 ohm differential source. A sweep leaves its
* integrated plot current, so its spectrum is one plot back.
while state_index < 2
  alterparam state_sel = $&state_index
  reset
  set tag = s$&state_index

  * worst point of the band, 250 MHz steps
  noise v(pad_outp, pad_outn) vsourcep lin 25 2e9 8e9
  setplot previous
  let band_v2_{$tag} = vecmax(inoise_spectrum * inoise_spectrum)
  print band_v2_{$tag}
  wrdata noise_band_{$tag}.txt inoise_spectrum

  * every device's density at 5 GHz, ahead of the state's own figure
  noise v(pad_outp, pad_outn) vsourcep lin 1 5e9 5e9 1
  print all
  let inoise_v2_{$tag} = inoise_spectrum * inoise_spectrum
  print inoise_v2_{$tag}

  * and at the band edge
  noise v(pad_outp, pad_outn) vsourcep lin 1 8e9 8e9 1
  print all
  let edge_v2_{$tag} = inoise_spectrum * inoise_spectrum
  print edge_v2_{$tag}
  let state_index = state_index + 1
end
.endc

.end
