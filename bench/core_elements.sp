lattice core element bench: switch, port and island admittances at 5 GHz
* ============================================================================
* core_elements.sp    Lattice core element values at 5 GHz
* ============================================================================

* Every port and coil terminal of the core is held at 0 V by its own source,
* as the buffer's terminations and the island resistors hold them, and one
* node at a time is driven with 1 V of AC. The current into each held
* neighbour gives the element between the two, and what is left of the
* driven node's own current is its capacitance to VSS. STATE is low, so the
* series arms (S1, S2) are on and the cross arms (X1, X2) off.

.include ../ip/driver.sp

* supplies
VSUPPLY  VDD  0  {vdd}
VGROUND  VSS  0  0
VSTATE   STATE  0  0

* held nodes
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
let omega = 2 * pi * 5e9

* port AP driven
alter @vap[acmag] = 1
ac lin 1 5e9 5e9
* A source's current flows from its plus node through it, so a held
* neighbour's source reads the current that the core sends into it, and the
* driving source reads the core's current with the sign turned.
let on_current   = i(vs1a)
let off_current  = i(vx1a)
let port_total   = -i(vap)
let ron_ohm        = real(1 / on_current)
let cacross_off_ff = imag(off_current) / omega * 1e15
let cport_ff       = (imag(port_total) - imag(on_current) - imag(off_current)) / omega * 1e15
print ron_ohm cacross_off_ff cport_ff
alter @vap[acmag] = 0

* off island X1A driven
alter @vx1a[acmag] = 1
ac lin 1 5e9 5e9
let island_total = -i(vx1a)
let to_port      = i(vap)
let cisland_off_ff = (imag(island_total) - imag(to_port)) / omega * 1e15
print cisland_off_ff
alter @vx1a[acmag] = 0

* on island S1A driven
alter @vs1a[acmag] = 1
ac lin 1 5e9 5e9
let island_total = -i(vs1a)
let to_port      = i(vap)
let cisland_on_ff = (imag(island_total) - imag(to_port)) / omega * 1e15
print cisland_on_ff
.endc

.end
