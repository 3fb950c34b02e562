bias block bench, currents that VBP and VBS set in one bleed finger and one sink finger
* ============================================================================
* bias_current.sp    Copied bleed and sink currents of the bias
* ============================================================================

.include ../ip/bias.sp

* The corner supplies bleed_drain and sink_drain, the LNA drain's and the
* buffer source's operating levels in the chain at that corner.

* supply and bench current
VSUPPLY  VDD    0      {vdd}
VGROUND  VSS    0      0
IBENCH   VDD    IBIAS  100u
VSTANDBY STANDBY 0     0

* device under test
XBIAS    IBIAS  STANDBY  VCAS  VBP  VBS  VFOLLOW  VDD  VSS  bias

* one LNA bleed finger on VBP, drain held at the LNA drain's level
XMBLEED  BLEED  VBP   VDD  VDD  sg13_lv_pmos  w=3.6u  l=0.18u  ng=1
VBLEED   BLEED  0     {bleed_drain}

* one buffer sink finger on VBS, drain held at the buffer source's level
XMSINK   SINK   VBS   VSS  VSS  sg13_lv_nmos  w=4u    l=0.2u   ng=1
VSINK    SINK   0     {sink_drain}

.control
op

* Current into each holding source's positive node, in A: the bleed finger
* pushes current in and the sink finger draws it out.
let bleed_current = i(vbleed)
let sink_current  = -i(vsink)
print bleed_current sink_current
.endc

.end
