rppd noise case: thermal noise of one kit resistor
* ============================================================================
* rppd_noise.sp    Kit rppd against 4kTR, noise known answer
* ============================================================================

* The kit's rppd is an r3_cmc device with a thermal node. Its open-circuit
* noise at 1 MHz must be 4kTR, with R taken from its own DC voltage at 1 uA.

ITEST     0        TOP      dc 1u  ac 1
XR        TOP      0        0      rppd   w=2u  l=10u  b=0

.control
op
let rppd_ohm = v(top) / 1u
print rppd_ohm
noise v(top) itest lin 1 1e6 1e6
let noise_v2 = onoise_spectrum * onoise_spectrum
print noise_v2
.endc

.end
