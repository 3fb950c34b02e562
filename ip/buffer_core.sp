* ============================================================================
* buffer_core.sp    Drawn followers, sinks and MIMs of the buffer
* ============================================================================

* Each side's sink is driven from the other side's follower source through a
* MIM, so the pair adds a negative differential conductance at the source
* nodes and the follower's gain rises towards one. The drive is taken from the
* source nodes and not from the lattice ports, because a sink gate on a port
* costs about 1 fF of port capacitance for every fF of MIM.
*
* The block is drawn in layout/buffer_core.tcl, and its two link coils stand
* in ip/buffer.sp. The MIMs' bottom plates and the wires inside it get their
* capacitance from its extraction, so this subcircuit carries no estimates of
* them.

.subckt buffer_core INP INN OUTP OUTN VBS VFOLLOW VDD VSS

* input termination, R0/2 per side
* The terminations are also the lattice's only DC path to 0 V.
XTERMP     INP      VSS      VSS      rppd          w=10u   l=2.8u   b=0
XTERMN     INN      VSS      VSS      rppd          w=10u   l=2.8u   b=0

* input coupling, 2.4 pF
* About 20 times the follower's gate node, so the divider costs about 0.4 dB.
XCOUPLEP   GATEP    INP               cap_cmim      w=40u   l=40u
XCOUPLEN   GATEN    INN               cap_cmim      w=40u   l=40u

* gate bias, 20 kOhm from the follower-gate supply
* VFOLLOW sits at VDD when active and falls to VSS in standby.
XBIASP     VFOLLOW  GATEP    VSS      rppd          w=0.5u  l=40u    b=0
XBIASN     VFOLLOW  GATEN    VSS      rppd          w=0.5u  l=40u    b=0

* follower, 2 um fingers
* Widest that keeps Sdd11 at slow_hot below -8 dB, since its gate-drain
* overlap of about 0.4 fF/um sits on the port unbootstrapped. The lower
* gate-source voltage lifts the source by about 60 mV at slow_hot.
XFOLLOWP   VDD      GATEP    SOURCEP  VSS   sg13_lv_nmos  w=140u  l=0.13u  ng=70
XFOLLOWN   VDD      GATEN    SOURCEN  VSS   sg13_lv_nmos  w=140u  l=0.13u  ng=70

* resistive sink, about 100 ohm, half the current
* A resistor across the source's whole headroom makes less than half the
* noise of an NMOS sink at the same current. The cross-driven sink cancels
* its conductance.
XLOADP     SOURCEP  VSS      VSS      rppd          w=20u   l=7.5u   b=0
XLOADN     SOURCEN  VSS      VSS      rppd          w=20u   l=7.5u   b=0

* cross-driven sink, 4 um fingers at VBS
* L of 0.2 um gives 1.6 times the gm per gate capacitance of the 0.3 um
* mirror length. It carries 2.8 to 4.1 mA over the corners.
XSINKP     SOURCEP  SINKGATEP VSS     VSS   sg13_lv_nmos  w=180u  l=0.2u   ng=45
XSINKN     SOURCEN  SINKGATEN VSS     VSS   sg13_lv_nmos  w=180u  l=0.2u   ng=45

* sink gate bias, 20 kOhm from VBS
XSINKBIASP VBS      SINKGATEP VSS     rppd          w=0.5u  l=40u    b=0
XSINKBIASN VBS      SINKGATEN VSS     rppd          w=0.5u  l=40u    b=0

* cross drive, 2.4 pF from the opposite source
* Five times the sink's gate node, bottom plate on the source side.
XCROSSP    SINKGATEP SOURCEN          cap_cmim      w=40u   l=40u
XCROSSN    SINKGATEN SOURCEP          cap_cmim      w=40u   l=40u

* output coupling, 6 pF, at least 5.4 pF at bcs
XOUTCAPP   OUTP     SOURCEP           cap_cmim      w=63.2u l=63.2u
XOUTCAPN   OUTN     SOURCEN           cap_cmim      w=63.2u l=63.2u

.ends buffer_core
