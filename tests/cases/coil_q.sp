coil case: series impedance of the coil model at 2, 5 and 8 GHz
* ============================================================================
* coil_q.sp    Coil model impedance, Q known answer
* ============================================================================

* Both coil ends are held by sources, so the oxide capacitors carry no
* current of the winding and 1 / i(VB) is the winding's own impedance.

VA        A        0        dc 0  ac 1
VB        B        0        dc 0
XCOIL     A        B        coil  l=1.8n

.control
ac lin 3 2e9 8e9
let impedance  = 1 / i(vb)
let resistance = real(impedance)
let reactance  = imag(impedance)
let index = 0
foreach ghz 2 5 8
  let value_r = resistance[index]
  let value_x = reactance[index]
  echo "coil_r_ohm_f$ghz = $&value_r"
  echo "coil_x_ohm_f$ghz = $&value_x"
  let index = index + 1
end
.endc

.end
