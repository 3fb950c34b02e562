* ============================================================================
* lattice.sp    Switched symmetric lattice, core and four coils
* ============================================================================

.include ../models/coil.sp

.subckt lattice AP AN BP BN STATE VDD VSS

* drawn core
XCORE  AP AN BP BN S1A S1B S2A S2B X1A X1B X2A X2B STATE VDD VSS  lattice_core

* arm coils, 1.8 nH, equal by construction
XCOIL_S1  S1A  S1B  coil  l=1.8n
XCOIL_S2  S2A  S2B  coil  l=1.8n
XCOIL_X1  X1A  X1B  coil  l=1.8n
XCOIL_X2  X2A  X2B  coil  l=1.8n

.ends lattice
