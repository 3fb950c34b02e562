pad noise case: matched differential pad of 3.0103 dB loss
* ============================================================================
* pad_noise.sp    Matched resistive pad, noise figure known answer
* ============================================================================

* Each side is a T pad for 50 ohm with a power loss of exactly 2. The noise
* figure of the pair must read 2 at 290 K and 1 + 358.15/290 at 85 C, at
* 5 GHz, at 8 GHz and as the band's worst.

.param k_ratio = {sqrt(2)}
.param r_series = {50 * (k_ratio - 1) / (k_ratio + 1)}
.param r_shunt  = {2 * 50 * k_ratio / (k_ratio * k_ratio - 1)}

* antiphase noiseless sources
VSOURCEP  SOURCE_P   0         dc 0 ac 0.5 0
VSOURCEN  SOURCE_N   0         dc 0 ac 0.5 180
RSOURCEP  SOURCE_P   INP       50          noisy=0
RSOURCEN  SOURCE_N   INN       50          noisy=0

* pad, positive side
R1P       INP        MIDP      {r_series}
R2P       MIDP       0         {r_shunt}
R3P       MIDP       OUTP      {r_series}

* pad, negative side
R1N       INN        MIDN      {r_series}
R2N       MIDN       0         {r_shunt}
R3N       MIDN       OUTN      {r_series}

* noiseless loads
RLOADP    OUTP       0         50          noisy=0
RLOADN    OUTN       0         50          noisy=0

.control
let state_index = 0
while state_index < 2
  set tag = s$&state_index
  noise v(outp, outn) vsourcep lin 25 2e9 8e9
  setplot previous
  let band_v2_{$tag} = vecmax(inoise_spectrum * inoise_spectrum)
  print band_v2_{$tag}
  noise v(outp, outn) vsourcep lin 1 5e9 5e9
  let inoise_v2_{$tag} = inoise_spectrum * inoise_spectrum
  print inoise_v2_{$tag}
  noise v(outp, outn) vsourcep lin 1 8e9 8e9
  let edge_v2_{$tag} = inoise_spectrum * inoise_spectrum
  print edge_v2_{$tag}
  let state_index = state_index + 1
end
.endc

.end
