lna_core match bench: Sdd11 of the LNA with its coils into R0 and the lattice's port capacitance
* ============================================================================
* lna_match.sp    LNA input match between 100 ohm and R0
* ============================================================================

* The LNA with its six coils and its own bias cell is driven from the
* 100 ohm differential source through the pads, and loaded by R0 (80 ohm a
* side) with the lattice's port capacitance of 100 fF a side: 90 fF of the
* drawn core's port node, 5 fF of wire in ip/lattice.sp and 5 fF of link in
* ip/narvik.sp.

.include ../ip/lna.sp
.include ../ip/lna_core.sp
.include ../ip/bias.sp

* supply and bench current
VDD       VDD       0         {vdd}
IBIAS     VDD       IBIAS     100u
VSTANDBY  STANDBY   0         0

XBIAS     IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD 0    bias

* antiphase 50 ohm sources, differential EMF of 1 V
VSOURCEP  SOURCE_P  0         dc 0  ac 0.5  0
VSOURCEN  SOURCE_N  0         dc 0  ac 0.5  180
RSOURCEP  SOURCE_P  PAD_INP   50
RSOURCEN  SOURCE_N  PAD_INN   50

* input pads
CPADINP   PAD_INP   0         80f
CPADINN   PAD_INN   0         80f

XLNA      PAD_INP PAD_INN OUTP OUTN VCAS VBP VDD 0   lna

* R0 load with the lattice's port capacitance
RLOADP    OUTP      0         80
RLOADN    OUTN      0         80
CLOADP    OUTP      0         100f
CLOADN    OUTN      0         100f

.control
* With a differential EMF of 1 V, Sdd11 = 2 Vin_diff - 1, and Sdd21 into
* R0 is referred to 100 ohm at the source and 160 ohm at the load.
ac lin 91 1e9 10e9
let sdd11  = 2 * (v(pad_inp) - v(pad_inn)) - 1
let sdd21  = 2 * sqrt(100 / 160) * (v(outp) - v(outn))
let s11_db = db(sdd11)
let s21_db = db(sdd21)

let k = 0
while k < 91
  let fmhz = 1000 + 100 * k
  let fhz  = fmhz * 1e6
  meas ac s11_db_f$&fmhz find s11_db at=$&fhz
  meas ac s21_db_f$&fmhz find s21_db at=$&fhz
  let k = k + 1
end
.endc

.end
