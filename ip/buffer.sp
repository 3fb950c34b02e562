* ============================================================================
* buffer.sp    Differential source-follower output buffer
* ============================================================================

.subckt buffer INP INN OUTP OUTN VBS VDD VSS

* input termination, R0/2 per side
* The terminations are also the lattice's only DC path to 0 V.
XTERMP     INP      VSS      VSS      rppd          w=10u   l=2.8u   b=0
XTERMN     INN      VSS      VSS      rppd          w=10u   l=2.8u   b=0

* input coupling, 384 fF
* Twice the follower's input capacitance, so the divider costs about 1 dB.
* Bottom plates follow the kit's Metal5 rule, 7.1 aF/um2 and 27.5 aF/um.
XCOUPLEP   GATEP    INP               cap_cmim      w=16u   l=16u
XCOUPLEN   GATEN    INN               cap_cmim      w=16u   l=16u
XCOUPLEBP  INP      VSS               cparasitic    c=3.6f
XCOUPLEBN  INN      VSS               cparasitic    c=3.6f

* gate bias, 20 kOhm from VDD
XBIASP     VDD      GATEP    VSS      rppd          w=0.5u  l=40u    b=0
XBIASN     VDD      GATEN    VSS      rppd          w=0.5u  l=40u    b=0

* follower, 2 um fingers
* Width trades gain against port load, about 0.4 dB for 8 fF at slow_hot.
XFOLLOWP   VDD      GATEP    SOURCEP  VSS   sg13_lv_nmos  w=100u  l=0.13u  ng=50
XFOLLOWN   VDD      GATEN    SOURCEN  VSS   sg13_lv_nmos  w=100u  l=0.13u  ng=50

* sink, 42 times the VBS diode
* L of 0.3 um keeps the knee near 0.24 V at slow_hot, where the follower
* leaves the sink only about 0.26 V.
XSINKP     SOURCEP  VBS      VSS      VSS   sg13_lv_nmos  w=336u  l=0.3u   ng=84
XSINKN     SOURCEN  VBS      VSS      VSS   sg13_lv_nmos  w=336u  l=0.3u   ng=84

* output coupling, 6 pF, at least 5.4 pF at bcs
XOUTCAPP   OUTP     SOURCEP           cap_cmim      w=63.2u l=63.2u
XOUTCAPN   OUTN     SOURCEN           cap_cmim      w=63.2u l=63.2u
XOUTCAPBP  SOURCEP  VSS               cparasitic    c=35f
XOUTCAPBN  SOURCEN  VSS               cparasitic    c=35f

* wire loads
XWIREINP   INP      VSS               cparasitic    c=5f
XWIREINN   INN      VSS               cparasitic    c=5f
XWIRESP    SOURCEP  VSS               cparasitic    c=5f
XWIRESN    SOURCEN  VSS               cparasitic    c=5f
XWIREOP    OUTP     VSS               cparasitic    c=5f
XWIREON    OUTN     VSS               cparasitic    c=5f

.ends buffer
