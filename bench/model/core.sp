narvik model bench: lattice core element admittances at 5 GHz, both states
* ============================================================================
* core.sp    Admittances between the core's ports and islands
* ============================================================================

* Every port and island terminal of the core is held at 0 V by its own source,
* as the buffer's terminations and the island resistors hold them, and one
* terminal at a time is driven with 1 V of AC. A held source reads the current
* that the core sends into it, so each column of the table is one row of the
* core's admittance matrix. The model takes its switches, islands and ports
* from these tables, arm by arm.

.include ../../ip/lattice_core.sp
.include ../../ip/driver.sp

.param state_sel = 0

* supplies
VSUPPLY  VDD    0  {vdd}
VGROUND  VSS    0  0
VSTATE   STATE  0  {vdd * state_sel}

* held terminals
VAP   AP   0  dc 0  ac 0
VAN   AN   0  dc 0  ac 0
VBP   BP   0  dc 0  ac 0
VBN   BN   0  dc 0  ac 0
VS1A  S1A  0  dc 0  ac 0
VS1B  S1B  0  dc 0  ac 0
VS2A  S2A  0  dc 0  ac 0
VS2B  S2B  0  dc 0  ac 0
VX1A  X1A  0  dc 0  ac 0
VX1B  X1B  0  dc 0  ac 0
VX2A  X2A  0  dc 0  ac 0
VX2B  X2B  0  dc 0  ac 0

XCORE  AP AN BP BN S1A S1B S2A S2B X1A X1B X2A X2B STATE VDD VSS  lattice_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* one table for each state and driven terminal
foreach state 0 1
  if $state = 1
    alterparam state_sel = 1
    reset
  end
  foreach driven ap an bp bn s1a s1b s2a s2b x1a x1b x2a x2b
    alter @v{$driven}[acmag] = 1
    ac lin 1 5e9 5e9
    wrdata core_s{$state}_{$driven}.txt i(vap) i(van) i(vbp) i(vbn) i(vs1a) i(vs1b) i(vs2a) i(vs2b) i(vx1a) i(vx1b) i(vx2a) i(vx2b)
    alter @v{$driven}[acmag] = 0
  end
end
.endc

.end
