* ============================================================================
* coil.sp    Lumped on-chip coil with skin-effect loss
* ============================================================================

* The winding's resistance rises as the square root of frequency, so Q is 12
* at 5 GHz, about 7.6 at 2 GHz and about 15 at 8 GHz. A two-branch ladder
* (a fixed resistance, then a resistance shunted by a small inductance) gives
* that rise within 1.5% from 2 to 8 GHz. Its constants are fitted once, in
* units of the resistance at 5 GHz, and meas/lattice_equations.tcl carries
* the same ones. The fixed inductance is trimmed so that the coil is exactly
* l at 5 GHz. The oxide capacitance returns to node 0, which every bench ties
* to VSS, because the coil sits over the substrate and has no ground pin.

.subckt coil A B l=2n
.param q_coil  = 12
.param f_q     = 5e9
.param omega_q = {2 * 3.14159265 * f_q}
.param r_q     = {omega_q * l / q_coil}
.param c_oxide = {l * 5e-6}

* ladder constants
.param r_fixed = {0.51104 * r_q}
.param r_skin  = {1.15493 * r_q}
.param l_skin  = {0.85689 * r_skin / omega_q}
.param l_fixed = {l - l_skin / (1 + 0.85689 * 0.85689)}

* winding
L1  A    mid   {l_fixed}
R1  mid  skin  {r_fixed}
R2  skin B     {r_skin}
L2  skin B     {l_skin}

* oxide to substrate, 10 fF per nH in all
C1  A  0  {c_oxide}
C2  B  0  {c_oxide}
.ends coil
