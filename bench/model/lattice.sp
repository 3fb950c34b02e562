narvik model bench: lattice block port admittances, both states
* ============================================================================
* lattice.sp    Four-port admittance of the lattice with its coils
* ============================================================================

* The lattice block, core and coils as ip/lattice.sp joins them, has its four
* ports held at 0 V and driven one at a time. The current into the held far
* port of an arm is that arm's transfer admittance, since no other path joins
* the two ports, and the model fits each arm's coil to it.

.include ../../ip/lattice.sp
.include ../../ip/lattice_core.sp
.include ../../ip/driver.sp

.param state_sel = 0

* supplies
VSUPPLY  VDD    0  {vdd}
VGROUND  VSS    0  0
VSTATE   STATE  0  {vdd * state_sel}

* held ports
VAP  AP  0  dc 0  ac 0
VAN  AN  0  dc 0  ac 0
VBP  BP  0  dc 0  ac 0
VBN  BN  0  dc 0  ac 0

XLATTICE  AP AN BP BN STATE VDD VSS  lattice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* one table for each state and driven port, 1 to 10 GHz in 250 MHz steps
foreach state 0 1
  if $state = 1
    alterparam state_sel = 1
    reset
  end
  foreach driven ap an bp bn
    alter @v{$driven}[acmag] = 1
    ac lin 37 1e9 10e9
    wrdata lattice_s{$state}_{$driven}.txt i(vap) i(van) i(vbp) i(vbn)
    alter @v{$driven}[acmag] = 0
  end
end
.endc

.end
