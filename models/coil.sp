* ============================================================================
* coil.sp    Lumped on-chip coil, Q of 12 at 5 GHz
* ============================================================================

* The series resistance is fixed, so Q is exactly 12 at 5 GHz and rises with
* frequency. The oxide capacitance returns to node 0, which every bench ties
* to VSS, because the coil sits over the substrate and has no ground pin.

.subckt coil A B l=2n
.param q_coil  = 12
.param f_q     = 5e9
.param c_oxide = {l * 5e-6}

* winding
L1  A  mid  {l}
R1  mid  B  {2 * 3.14159265 * f_q * l / q_coil}

* oxide to substrate, 10 fF per nH in all
C1  A  0  {c_oxide}
C2  B  0  {c_oxide}
.ends coil
