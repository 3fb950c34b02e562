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

* wire loads outside the core
* The links from the core to the coils and to the LNA and the buffer stay
* schematic, so their estimated loads stand here and not in the core.
XWIRE_AP   AP   VSS  cparasitic  c=5f
XWIRE_AN   AN   VSS  cparasitic  c=5f
XWIRE_BP   BP   VSS  cparasitic  c=5f
XWIRE_BN   BN   VSS  cparasitic  c=5f
XWIRE_S1A  S1A  VSS  cparasitic  c=5f
XWIRE_S1B  S1B  VSS  cparasitic  c=5f
XWIRE_S2A  S2A  VSS  cparasitic  c=5f
XWIRE_S2B  S2B  VSS  cparasitic  c=5f
XWIRE_X1A  X1A  VSS  cparasitic  c=5f
XWIRE_X1B  X1B  VSS  cparasitic  c=5f
XWIRE_X2A  X2A  VSS  cparasitic  c=5f
XWIRE_X2B  X2B  VSS  cparasitic  c=5f

.ends lattice
