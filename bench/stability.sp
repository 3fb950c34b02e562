* narvik LNA and buffer stability, differential and common-mode Rollett K from 0.1 to 20 GHz
* ============================================================================
* stability.sp    LNA and buffer stability, differential and common mode
* ============================================================================

.include ../ip/lna.sp
.include ../ip/lna_core.sp
.include ../ip/bias.sp
.include ../ip/buffer.sp
.include ../ip/buffer_core.sp

* The buffer's cross-driven sinks are a positive feedback loop, so it is held
* to the same two-port test as the LNA. Both blocks sit in one deck and every
* run drives both in the same way.

* supply and bias
VDD     VDD     0       {vdd}
IBENCH  VDD     IBIAS   100u
VSTBY   STANDBY 0       0

XBIAS   IBIAS   STANDBY VCAS    VBP     VBS     VFOLLOW VDD     0       bias
XLNA    INP     INN     OUTP    OUTN    VCAS    VBP     VDD     0       lna
XBUFFER BINP    BINN    BOUTP   BOUTN   VBS     VFOLLOW VDD     0       buffer

* port 1, two 50 ohm sources
V1P     S1P     0       dc 0    ac 1 0
V1N     S1N     0       dc 0    ac 1 180
R1P     S1P     INP     50
R1N     S1N     INN     50

* port 2, two 50 ohm sources
V2P     S2P     0       dc 0    ac 0 0
V2N     S2N     0       dc 0    ac 0 180
R2P     S2P     OUTP    50
R2N     S2N     OUTN    50

* buffer ports, driven with the LNA's
E3P     S3P     0       S1P     0       1
E3N     S3N     0       S1N     0       1
R3P     S3P     BINP    50
R3N     S3N     BINN    50
E4P     S4P     0       S2P     0       1
E4N     S4N     0       S2N     0       1
R4P     S4P     BOUTP   50
R4N     S4N     BOUTN   50

.control
set noaskquit

* differential, port 1 driven
ac dec 40 0.1e9 20e9
let s11 = (v(inp) - v(inn)) - 1
let s21 = v(outp) - v(outn)
let b11 = (v(binp) - v(binn)) - 1
let b21 = v(boutp) - v(boutn)

* differential, port 2 driven
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 1
alter @v2n[acmag] = 1
ac dec 40 0.1e9 20e9
let s22 = (v(outp) - v(outn)) - 1
let s12 = v(inp) - v(inn)
let b22 = (v(boutp) - v(boutn)) - 1
let b12 = v(binp) - v(binn)

* common mode, port 2 driven
alter @v2n[acphase] = 0
ac dec 40 0.1e9 20e9
let s22 = (v(outp) + v(outn)) - 1
let s12 = v(inp) + v(inn)
let b22 = (v(boutp) + v(boutn)) - 1
let b12 = v(binp) + v(binn)

* common mode, port 1 driven
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @v1p[acmag] = 1
alter @v1n[acmag] = 1
alter @v1n[acphase] = 0
ac dec 40 0.1e9 20e9
let s11 = (v(inp) + v(inn)) - 1
let s21 = v(outp) + v(outn)
let b11 = (v(binp) + v(binn)) - 1
let b21 = v(boutp) + v(boutn)

* Rollett K and delta
let delta_dm = abs(ac1.s11 * ac2.s22 - ac2.s12 * ac1.s21)
let k_dm = (1 - abs(ac1.s11)^2 - abs(ac2.s22)^2 + delta_dm^2) / (2 * abs(ac2.s12 * ac1.s21))
let delta_cm = abs(ac4.s11 * ac3.s22 - ac3.s12 * ac4.s21)
let k_cm = (1 - abs(ac4.s11)^2 - abs(ac3.s22)^2 + delta_cm^2) / (2 * abs(ac3.s12 * ac4.s21))
let buffer_delta_dm = abs(ac1.b11 * ac2.b22 - ac2.b12 * ac1.b21)
let buffer_k_dm = (1 - abs(ac1.b11)^2 - abs(ac2.b22)^2 + buffer_delta_dm^2) / (2 * abs(ac2.b12 * ac1.b21))
let buffer_delta_cm = abs(ac4.b11 * ac3.b22 - ac3.b12 * ac4.b21)
let buffer_k_cm = (1 - abs(ac4.b11)^2 - abs(ac3.b22)^2 + buffer_delta_cm^2) / (2 * abs(ac3.b12 * ac4.b21))
let freq = real(ac1.frequency)

* one line a point
let points = length(freq)
let index = 0
while index < points
  let value_freq  = freq[index]
  let value_kdm   = k_dm[index]
  let value_ddm   = delta_dm[index]
  let value_kcm   = k_cm[index]
  let value_dcm   = delta_cm[index]
  let value_bkdm  = buffer_k_dm[index]
  let value_bddm  = buffer_delta_dm[index]
  let value_bkcm  = buffer_k_cm[index]
  let value_bdcm  = buffer_delta_cm[index]
  echo "stab_freq_i$&index = $&value_freq"
  echo "k_dm_i$&index = $&value_kdm"
  echo "delta_dm_i$&index = $&value_ddm"
  echo "k_cm_i$&index = $&value_kcm"
  echo "delta_cm_i$&index = $&value_dcm"
  echo "buffer_k_dm_i$&index = $&value_bkdm"
  echo "buffer_delta_dm_i$&index = $&value_bddm"
  echo "buffer_k_cm_i$&index = $&value_bkcm"
  echo "buffer_delta_cm_i$&index = $&value_bdcm"
  let index = index + 1
end
.endc

.end
