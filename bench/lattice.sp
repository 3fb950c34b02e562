lattice block bench, both states between 80-ohm terminations
* ============================================================================
* lattice.sp    Lattice S-parameters of both states
* ============================================================================

.include ../ip/lattice.sp
.include ../ip/lattice_core.sp
.include ../ip/driver.sp

.param state_sel = 0

* supplies
VSUPPLY  VDD  0  {vdd}
VGROUND  VSS  0  0

* state pin through 100 ohm
VSTATE   STATE_SOURCE  0      {vdd * state_sel}
RSTATE   STATE_SOURCE  STATE  100

* two independent antiphase sources, 80 ohm each
VSOURCE_P  SOURCE_P  0  dc 0  ac 1  0
VSOURCE_N  SOURCE_N  0  dc 0  ac 1  180
RSOURCE_P  SOURCE_P  AP  80
RSOURCE_N  SOURCE_N  AN  80

* LNA output stand-in
CLNA_P  AP  0  60f
CLNA_N  AN  0  60f

* device under test
XLATTICE  AP AN BP BN STATE VDD VSS  lattice

* buffer input stand-in
CBUFFER_P  BP  0  60f
CBUFFER_N  BN  0  60f

* load, 80 ohm per side
RLOAD_P  BP  0  80
RLOAD_N  BN  0  80

.control
set units=degrees

* EMF_diff is 2, so Sdd21 = Vout_diff and Sdd11 = Vin_diff - 1.
* The state is a shell variable, because a vector made before the first
* analysis is not seen from the analysis plots.
foreach state 0 1
  if $state = 1
    alterparam state_sel = 1
    reset
  end
  ac lin 91 1e9 10e9

  let s21         = v(bp) - v(bn)
  let s11         = v(ap) - v(an) - 1
  let s21_db_all  = db(s21)
  let s21_deg_all = ph(s21)
  let s11_db_all  = db(s11)

  if $state = 0
    let phase_unit_deg = ph(j(1))
    print phase_unit_deg
  end

  let k = 0
  while k < 91
    let fmhz = 1000 + 100 * k
    let fhz  = fmhz * 1e6
    meas ac s21_db_s{$state}_f$&fmhz  find s21_db_all  at=$&fhz
    meas ac s21_deg_s{$state}_f$&fmhz find s21_deg_all at=$&fhz
    meas ac s11_db_s{$state}_f$&fmhz  find s11_db_all  at=$&fhz
    let k = k + 1
  end
end
.endc

.end
