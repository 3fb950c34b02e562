buffer gain bench: Sdd21 of the buffer alone from an R0 source into the 100 ohm load with pads
* ============================================================================
* buffer_gain.sp    Buffer Sdd21 between the lattice's R0 and the pads
* ============================================================================

* The buffer with its own bias cell is fed as the lattice feeds it, from two
* antiphase sources through 80 ohm each (R0 of 160 ohm differential) with the
* lattice's output port capacitance at the source, and drives 80 fF pads and
* 50 ohm loads through its own 6 pF MIMs. The port's 100 fF a side is the
* drawn core's port node (90 fF at tt), 5 fF of wire in ip/lattice.sp and
* 5 fF of link in ip/narvik.sp, as bench/lna_match.sp loads the LNA, since
* the buffer's link coils see it as the chain does.
*
* Sdd21 is referred as bench/sparam.sp and meas/sparam.tcl refer the chain's:
* twice the differential output voltage over the differential source EMF of
* 1 V. It is the buffer's factor in the chain's Sdd21 when the lattice ahead
* of it is matched, and takes no sqrt(160 / 100) for the unequal port
* resistances, which would read 2.04 dB higher.

.include ../ip/buffer.sp
.include ../ip/buffer_core.sp
.include ../ip/bias.sp

* supply and bench current
VDD       VDD          0             {vdd}
IBIAS     VDD          IBIAS         100u
VSTANDBY  STANDBY      0             0

* antiphase R0/2 sources, differential EMF of 1 V
VSOURCEP  SOURCE_P     0             dc 0 ac 0.5 0
VSOURCEN  SOURCE_N     0             dc 0 ac 0.5 180
RSOURCEP  SOURCE_P     INP           80
RSOURCEN  SOURCE_N     INN           80

* lattice output port
CPORTP    INP          0             100f
CPORTN    INN          0             100f

XBIAS     IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD 0     bias
XBUFFER   INP INN PAD_OUTP PAD_OUTN VBS VFOLLOW VDD 0  buffer

* output pads and 50 ohm loads
CPADOUTP  PAD_OUTP     0             80f
CPADOUTN  PAD_OUTN     0             80f
RLOADP    PAD_OUTP     0             50
RLOADN    PAD_OUTN     0             50

.control
ac lin 61 2e9 8e9
let sdd21  = 2 * (v(pad_outp) - v(pad_outn))
let s21_db = db(sdd21)

* one measure a grid point, 2 to 8 GHz in 100 MHz steps
let k = 0
while k < 61
  let fmhz = 2000 + 100 * k
  let fhz  = fmhz * 1e6
  meas ac buffer_s21_db_f$&fmhz find s21_db at=$&fhz
  let k = k + 1
end
.endc

.end
