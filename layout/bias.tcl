# ============================================================================
# bias.tcl    Magic layout of the bias mirror and replica loop
# ============================================================================

# Run from the project's root by `make layout-bias`. Two rows of devices sit
# under VBP's MIM: the NMOS row on the ground rail and the PMOS row under the
# supply rail, which runs along the MIM's bottom plate. Every finger is drawn
# unrotated, and each PMOS stands over the NMOS that shares its drain, so a
# drain net rises on one Metal4 column. Metal3 runs across the rows and
# Metal4 between them. Magic's GDS goes to build/layout/bias_magic.gds, and
# layout/extblock.py adds the resistors' EXTBlock to it.
#
# Right of XRC, under the MIM's right end, stand the standby switches in two
# short NMOS rows and the follower-gate inverter, whose PMOS and the VBP
# switch share an NWell on the PMOS row's line. STANDBY enters at the bottom
# edge and VFOLLOW leaves at the right edge, towards the buffer.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# transistors: kind, finger width, length and fingers, as in ip/bias.sp
array set size {
    MN0  {nmos 4.0 0.3  1}
    MN1  {nmos 4.0 0.3  2}
    MA   {nmos 8.0 0.5  1}
    MB   {nmos 8.0 0.5  1}
    MC   {nmos 1.4 0.13 1}
    MBS  {nmos 4.0 0.3  2}
    MPD  {pmos 3.6 0.18 1}
    MPC  {pmos 1.8 0.18 1}
    MPS  {pmos 3.6 0.18 2}
    MPA  {pmos 6.0 0.5  1}
    MPB  {pmos 6.0 0.5  1}
}

# follower-gate inverter and standby switches, as in ip/bias.sp
array set size {
    MFN  {nmos 1.0 0.13 1}
    MFP  {pmos 2.0 0.13 1}
    MSI  {nmos 2.0 0.13 1}
    MSY  {nmos 0.5 0.13 1}
    MSC  {nmos 1.0 0.13 1}
    MSS  {nmos 1.0 0.13 1}
    MSP  {pmos 2.0 0.13 1}
}

# resistors: width and length
array set size {
    RW   {1.0 2.05}
    RT   {0.5 2.88}
    RC   {0.5 11.5}
}

# VBP's MIM side, 2 pF
set mim_side 36.5

# ----------------------------------------------------------------------------
# Drawing helpers, in microns
# ----------------------------------------------------------------------------

# Vias of 0.2 um centred on (x, y), each metal 0.05 um past the cut on every
# side as the end-cap rules (V*.c1) want. Metal3 and Metal4 pads are grown to
# 0.4 um, since a lone 0.3 um pad is under the 0.144 um2 area rule (M3.d).
proc stack {types x y} {
    global metals
    foreach type $types {
        foreach metal $metals($type) {
            set half [expr {$metal in {metal3 metal4} || ($metal eq "metal2" && "via1" in $types) ? 0.2 : 0.15}]
            rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    foreach type $types {
        rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Wires along one axis: across the rows as wide as the via pads on them, so
# that two pads close together leave no notch, and between the rows 0.3 um
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# ----------------------------------------------------------------------------
# Transistor geometry
# ----------------------------------------------------------------------------

# The kit's generator draws fingers upright, strips at a pitch of l + 0.38 um
# on Metal1 and Metal2, gate pads w/2 + 0.075 um to w/2 + 0.365 um from the
# centre at both ends, and a Metal1 guard ring 0.16 um wide whose outer edge
# lies 0.78 um past the outer gates and 0.67 um past the finger ends. Each
# device is placed by the top of its fingers.
proc mos {name x top} {
    global size device
    lassign $size($name) kind w l nf

    # Strips of fingers under 1 um get no Metal2, which would come within
    # 0.21 um of the gate pads (M2.b).
    set strips [expr {$w < 1.0 ? {viasrc 0 viadrn 0} : {}}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf $nf \
                  guard 1 conn_gates [expr {$nf > 1}] doports 0 {*}$strips]
    set y [expr {$top - $w / 2.0}]
    place $cell $x $y
    set device($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [pitch $name] ring [half $name]]

    # A single gate's pads are under the Metal2 area rule (M2.d), so both are
    # grown outwards, clear of the strips.
    if {$nf == 1} {
        gate_pad $name top    [expr {$y + $w / 2.0 + 0.75}]
        gate_pad $name bottom [expr {$y - $w / 2.0 - 0.75}]
    }
}

proc get {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of strip k, counted from the left from 0
proc strip {name k} {
    return [expr {[get $name x] + ($k - [get $name nf] / 2.0) * [get $name pitch]}]
}

# outer edges of the guard ring
proc ring_top {name} {
    return [expr {[get $name y] + [get $name w] / 2.0 + 0.67}]
}
proc ring_bottom {name} {
    return [expr {[get $name y] - [get $name w] / 2.0 - 0.67}]
}
proc ring_side {name side} {
    return [expr {[get $name x] + ($side eq "left" ? -1 : 1) * [get $name ring]}]
}

# Gate pad grown to y on Metal2, starting 0.3 um past the finger ends
# Joined gates keep a pad of their own at each gate, so the growth spans
# them all.
proc gate_pad {name side y} {
    set x     [get $name x]
    set reach [expr {max(0.2, ([get $name nf] - 1) * [get $name pitch] / 2.0 + 0.1)}]
    set start [expr {[get $name y] + ($side eq "top" ? 1 : -1) * ([get $name w] / 2.0 + 0.3)}]
    rect metal2 [expr {$x - $reach}] [expr {min($start, $y)}] [expr {$x + $reach}] [expr {max($start, $y)}]
}

# Gate pad up to a Via2 at y
proc gate_via {name side y} {
    gate_pad $name $side [expr {$y + ($side eq "top" ? 0.2 : -0.2)}]
    stack via2 [get $name x] $y
}

# Via2 on strip k at y, and Via3 too for a column
proc strip_via {name k y {types via2}} {
    stack $types [strip $name $k] $y
}

# Source strip k to the guard ring on Metal1, across the gap beside it,
# 0.18 um clear of the gate pads on a short finger
proc bridge {name k side} {
    set x     [strip $name $k]
    set inner [expr {[ring_side $name $side] + ($side eq "left" ? 0.1 : -0.1)}]
    set y     [get $name y]
    set half  [expr {min(0.2, [get $name w] / 2.0 - 0.1)}]
    rect metal1 [expr {min($x, $inner)}] [expr {$y - $half}] [expr {max($x, $inner)}] [expr {$y + $half}]
}

# Guard ring to a rail on Metal1
proc ring_stub {name y} {
    set x [get $name x]
    set edge [expr {$y < [get $name y] ? [ring_bottom $name] + 0.16 : [ring_top $name] - 0.16}]
    rect metal1 [expr {$x - 0.3}] [expr {min($y, $edge)}] [expr {$x + 0.3}] [expr {max($y, $edge)}]
}

# Half width of a device from its size: a transistor's guard ring, or a
# resistor's pSD (0.18 um past the body)
proc half {name} {
    global size
    if {[llength $size($name)] == 2} {
        return [expr {[lindex $size($name) 0] / 2.0 + 0.18}]
    }
    lassign $size($name) kind w l nf
    return [expr {($nf * $l + ($nf - 1) * 0.38) / 2.0 + 0.78}]
}

# Strip pitch from a transistor's size
proc pitch {name} {
    global size
    return [expr {[lindex $size($name) 2] + 0.38}]
}

# Next x in a row, gap um clear of the previous device
proc next {x previous gap name} {
    return [expr {$x + [half $previous] + $gap + [half $name]}]
}

# Tallest finger of a row
proc tallest {names} {
    global size
    set tallest 0.0
    foreach name $names {
        set tallest [expr {max($tallest, [lindex $size($name) 1])}]
    }
    return $tallest
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

# The kit's rppd, upright, with its end centres l/2 + 0.24 um from the
# body's centre
proc resistor {name} {
    global size
    lassign $size($name) w l
    return [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
}
proc resistor_reach {name} {
    global size
    return [expr {[lindex $size($name) 1] / 2.0 + 0.24}]
}

# ----------------------------------------------------------------------------
# Rows and rails
# ----------------------------------------------------------------------------

# Ground rail at the bottom, the NMOS fingers' tops on one line above the
# tallest NMOS, the PMOS fingers' tops 1.4 um of NWell spacing above the
# NMOS guard rings, and the supply rail above the PMOS gate wires.
set nmos_row {MA MB MN1 MN0 MBS MC}
set pmos_row {MPA MPB MPD MPS MPC}
set vss_rail {0.0 0.8}
set n_top [expr {[lindex $vss_rail 1] + 0.5 + 0.67 + [tallest $nmos_row]}]
set p_top [expr {$n_top + 0.74 + 1.4 + 1.05 + [tallest $pmos_row]}]

# Metal3 tracks: NMOS gates just above the NMOS row (IBIAS, then PY), PMOS
# gates just above the PMOS row (AMP_A, then VBP). Drain vias sit 0.6 um and
# 1.0 um inside the fingers' tops.
set y_ibias [expr {$n_top + 0.545}]
set y_py    [expr {$n_top + 1.2}]
set y_amp   [expr {$p_top + 0.545}]
set y_vbp   [expr {$p_top + 1.2}]
set y_ndrain [expr {$n_top - 0.6}]
set y_pdrain [expr {$p_top - 1.0}]
set vdd_rail [list [expr {$p_top + 1.7}] [expr {$p_top + 2.5}]]

# ----------------------------------------------------------------------------
# Kit devices and placement
# ----------------------------------------------------------------------------

start bias

set rt   [resistor RT]
set rw   [resistor RW]
set rc   [resistor RC]
set mim  [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side doports 0]

# NMOS row, left to right: XRT, the replica pair XMA and XMB side by side in
# the same orientation, XMN1, XRW, XMN0, XMBS, XMC and XRC. Gaps are 1.2 um
# between guard rings and resistor implants, and 1.9 um before XRC, whose
# top end rises beside the PMOS row and keeps 1.4 um from its NWell.
set gap 1.2
set x_rt  1.0
set x_ma  [next $x_rt  RT  $gap MA]
set x_mb  [next $x_ma  MA  $gap MB]
set x_mn1 [next $x_mb  MB  $gap MN1]
set x_rw  [next $x_mn1 MN1 $gap RW]
set x_mn0 [next $x_rw  RW  $gap MN0]
set x_mbs [next $x_mn0 MN0 $gap MBS]
set x_mc  [next $x_mbs MBS $gap MC]
set x_rc  [next $x_mc  MC  1.9  RC]

mos MA  $x_ma  $n_top
mos MB  $x_mb  $n_top
mos MN1 $x_mn1 $n_top
mos MN0 $x_mn0 $n_top
mos MBS $x_mbs $n_top
mos MC  $x_mc  $n_top

# PMOS row, each drain strip over its NMOS drain strip: XMPA's right strip
# over XMA's, XMPB's over XMB's, XMPD's right strip over XMN1's middle one,
# XMPS's middle strip over XMBS's, and XMPC's left strip over XMC's left one.
# XMPD and XMPS are drawn from the LNA bleed's finger, 3.6 um by 0.18 um,
# unrotated, and XMPC, half as wide, with the same length and orientation.
mos MPA $x_ma  $p_top
mos MPB $x_mb  $p_top
mos MPD [expr {[strip MN1 1] - [pitch MPD] / 2.0}] $p_top
mos MPS $x_mbs $p_top
mos MPC [expr {[strip MC 0] + [pitch MPC] / 2.0}] $p_top

# one NWell over the PMOS row
set nwell_left  [expr {[ring_side MPA left] - 0.38}]
set nwell_right [expr {[ring_side MPC right] + 0.38}]
rect nwell $nwell_left [expr {$p_top - [tallest $pmos_row] - 1.05}] $nwell_right [expr {$p_top + 1.05}]

# ----------------------------------------------------------------------------
# Rails and guard rings
# ----------------------------------------------------------------------------

set right_edge [expr {$mim_side + 1.2}]
rect metal1 0.0 [lindex $vss_rail 0] $right_edge [lindex $vss_rail 1]
rect metal1 0.0 [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]

foreach name $nmos_row {
    ring_stub $name [lindex $vss_rail 1]
}
foreach name $pmos_row {
    ring_stub $name [lindex $vdd_rail 0]
}

# sources on the rings: XMN0 right, XMBS both outer strips, every PMOS source
bridge MN0 1 right
bridge MBS 0 left
bridge MBS 2 right
bridge MPA 0 left
bridge MPB 0 left
bridge MPD 0 left
bridge MPS 0 left
bridge MPS 2 right
bridge MPC 1 right

# ----------------------------------------------------------------------------
# Tail: XMA and XMB sources to XRT
# ----------------------------------------------------------------------------

set reach_rt [resistor_reach RT]
set y_tail   [expr {[lindex $vss_rail 1] + 0.5 + 2 * $reach_rt}]
place $rt $x_rt [expr {$y_tail - $reach_rt}]
resistor_end $x_rt $y_tail
resistor_end $x_rt [expr {$y_tail - 2 * $reach_rt}]
strip_via MA 0 $y_tail
strip_via MB 0 $y_tail
stack via2 $x_rt $y_tail
hwire metal3 $x_rt [strip MB 0] $y_tail
vwire metal1 $x_rt [lindex $vss_rail 1] [expr {$y_tail - 2 * $reach_rt}]

# ----------------------------------------------------------------------------
# Widlar leg: XMN1's outer strips to XRW, XMN0 diode
# ----------------------------------------------------------------------------

set reach_rw [resistor_reach RW]
set y_sw     [expr {$n_top - 3.0}]
place $rw $x_rw [expr {$y_sw - $reach_rw}]
strip_via MN1 0 $y_sw
strip_via MN1 2 $y_sw
stack via2 $x_rw $y_sw
hwire metal3 [strip MN1 0] $x_rw $y_sw
vwire metal1 $x_rw [lindex $vss_rail 1] [expr {$y_sw - 2 * $reach_rw}]

# IBIAS: gates of XMB, XMN1 and XMN0, and XMN0's drain (left strip)
gate_via MB  top $y_ibias
gate_via MN1 top $y_ibias
gate_via MN0 top $y_ibias
strip_via MN0 0 $y_ndrain
rect metal3 [expr {[strip MN0 0] - 0.2}] [expr {$y_ndrain - 0.2}] [expr {[get MN0 x] + 0.2}] [expr {$y_ibias + 0.2}]
hwire metal3 [get MB x] [get MN0 x] $y_ibias

# PY: XMN1's middle strip up to XMPD's right strip, and XMA's gate
strip_via MN1 1 $y_ndrain {via2 via3}
strip_via MPD 1 $y_pdrain {via2 via3}
vwire metal4 [strip MN1 1] [expr {$y_ndrain - 0.15}] [expr {$y_pdrain + 0.15}]
gate_via MA top $y_ibias
vwire metal3 [get MA x] $y_ibias $y_py
hwire metal3 [get MA x] [strip MN1 1] $y_py
stack via3 [strip MN1 1] $y_py

# ----------------------------------------------------------------------------
# Replica amplifier loads
# ----------------------------------------------------------------------------

# AMP_A: XMA's drain up to XMPA's, and both PMOS gates
strip_via MA  1 $y_ndrain {via2 via3}
strip_via MPA 1 $y_pdrain {via2 via3}
vwire metal4 [strip MA 1] [expr {$y_ndrain - 0.15}] [expr {$y_amp + 0.15}]
stack via3 [strip MA 1] $y_amp
gate_via MPA top $y_amp
gate_via MPB top $y_amp
hwire metal3 [get MPA x] [get MPB x] $y_amp

# VBP: XMB's drain up to XMPB's, then the gates of XMPD, XMPS and XMPC
strip_via MB  1 $y_ndrain {via2 via3}
strip_via MPB 1 $y_pdrain {via2 via3}
vwire metal4 [strip MB 1] [expr {$y_ndrain - 0.15}] [expr {$y_vbp + 0.15}]
stack via3 [strip MB 1] $y_vbp
gate_via MPD top $y_vbp
gate_via MPS top $y_vbp
gate_via MPC top $y_vbp

# ----------------------------------------------------------------------------
# VCAS replica and VBS diode
# ----------------------------------------------------------------------------

# VCAS: XMC's left strip (drain) and gate up to XMPC's left strip
# XMC's fingers are 1.4 um long, so its drain and source vias sit 0.35 um
# and 1.05 um inside the top, 0.3 um apart in height.
set x_vcas [strip MC 0]
stack {via2 via3} $x_vcas [expr {$n_top - 0.35}]
strip_via MPC 0 $y_pdrain {via2 via3}
vwire metal4 $x_vcas [expr {$n_top - 0.5}] [expr {$y_pdrain + 0.15}]
gate_via MC top $y_ibias
hwire metal3 $x_vcas [get MC x] $y_ibias
stack via3 $x_vcas $y_ibias

# VCS: XMC's right strip (source) to the top of XRC
set reach_rc [resistor_reach RC]
set y_rc     [expr {[lindex $vss_rail 1] + 0.5 + $reach_rc}]
set y_vcs    [expr {$n_top - 1.05}]
place $rc $x_rc $y_rc
resistor_end $x_rc [expr {$y_rc + $reach_rc}]
resistor_end $x_rc [expr {$y_rc - $reach_rc}]
strip_via MC 1 $y_vcs
hwire metal3 [strip MC 1] $x_rc $y_vcs
vwire metal3 $x_rc $y_vcs [expr {$y_rc + $reach_rc}]
stack via2 $x_rc [expr {$y_rc + $reach_rc}]
vwire metal1 $x_rc [lindex $vss_rail 1] [expr {$y_rc - $reach_rc}]

# VBS: XMBS's middle strip and gate up to XMPS's middle strip
strip_via MBS 1 $y_ndrain {via2 via3}
strip_via MPS 1 $y_pdrain {via2 via3}
vwire metal4 [strip MBS 1] [expr {$y_ndrain - 0.15}] [expr {$y_pdrain + 0.15}]
gate_via MBS top $y_ibias
stack via3 [strip MBS 1] $y_ibias

# ----------------------------------------------------------------------------
# Standby switches and follower-gate inverter, right of XRC
# ----------------------------------------------------------------------------

# Upper switch row on the NMOS row's line: XMSI, XMSS and XMFN. The lower
# row, XMSC and XMSY, sits half a pitch over, so that each upper ring stub
# runs down between two lower rings. XMFP stands over XMFN's drain strip and
# XMSP one gap to its left, in an NWell of their own 1.4 um clear of XRC.
set x_msi [next $x_rc  RC  $gap MSI]
set x_mss [next $x_msi MSI $gap MSS]
set x_mfn [next $x_mss MSS $gap MFN]
set s_top [expr {[lindex $vss_rail 1] + 0.5 + 0.67 + [tallest {MSC MSY}]}]

mos MSI $x_msi $n_top
mos MSS $x_mss $n_top
mos MFN $x_mfn $n_top
mos MSC [expr {($x_msi + $x_mss) / 2.0}] $s_top
mos MSY [expr {($x_mss + $x_mfn) / 2.0}] $s_top
mos MFP [expr {[strip MFN 0] + [pitch MFP] / 2.0}] $p_top
mos MSP [expr {[get MFP x] - [half MFP] - $gap - [half MSP]}] $p_top
rect nwell [expr {[ring_side MSP left] - 0.38}] [expr {$p_top - [tallest {MSP MFP}] - 1.05}] \
    [expr {[ring_side MFP right] + 0.38}] [expr {$p_top + 1.05}]

foreach name {MSI MSS MFN MSC MSY} {
    ring_stub $name [lindex $vss_rail 1]
}
foreach name {MSP MFP} {
    ring_stub $name [lindex $vdd_rail 0]
}

# sources on the rings, drains on the left strips but XMSS's
bridge MSI 1 right
bridge MSS 0 left
bridge MFN 1 right
bridge MSC 1 right
bridge MSY 1 right
bridge MSP 1 right
bridge MFP 1 right

# STANDBY: the lower row's gates on Metal3 above its fingers, the upper
# row's on IBIAS's level and XMFP's on VBP's, joined by a Metal4 column
# near the right edge that ends at the bottom edge
set x_standby [expr {$right_edge - 0.5}]
set y_standby [expr {$s_top + 0.545}]
gate_via MSC top $y_standby
gate_via MSY top $y_standby
gate_via MSI top $y_ibias
gate_via MSS top $y_ibias
gate_via MFN top $y_ibias
gate_via MFP top $y_vbp
hwire metal3 [get MSC x] $x_standby $y_standby
hwire metal3 $x_msi $x_standby $y_ibias
hwire metal3 [get MFP x] $x_standby $y_vbp
stack via3 $x_standby $y_standby
stack via3 $x_standby $y_ibias
stack via3 $x_standby $y_vbp
vwire metal4 $x_standby 0.25 [expr {$y_vbp + 0.15}]

# VFOLLOW: XMFN's drain up to XMFP's, then XMSP's gate and the right edge
strip_via MFN 0 [get MFN y] {via2 via3}
strip_via MFP 0 $y_pdrain {via2 via3}
vwire metal4 [strip MFN 0] [get MFN y] [expr {$y_amp + 0.15}]
stack via3 [strip MFN 0] $y_amp
gate_via MSP top $y_amp
hwire metal3 [get MSP x] $right_edge $y_amp

# Switched nets on Metal3 tracks above XRC's top end, one a level, each
# from its net's Metal4 column (IBIAS's rises at XMN0's gate) to a Metal4
# drop onto its switch's drain. The levels climb as the drops move right,
# so no drop crosses a track.
set y_track [expr {$y_rc + $reach_rc + 0.65}]
stack via3 [get MN0 x] $y_ibias
vwire metal4 [get MN0 x] $y_ibias $y_track
foreach {from name k} [list [get MN0 x] MSI 0  $x_vcas MSC 0  [strip MBS 1] MSS 1  [strip MN1 1] MSY 0] {
    set to [strip $name $k]
    if {$name ne "MSY"} {
        stack {via2 via3} $to [get $name y]
    }
    vwire metal4 $to [get $name y] $y_track
    stack via3 $from $y_track
    stack via3 $to   $y_track
    hwire metal3 $from $to $y_track
    set y_track [expr {$y_track + 0.7}]
}

# XMSY's drain strip has no Metal2 of the generator's. Its Via1 and Via2
# sit under a Metal2 bar 0.2 um tall, which keeps 0.21 um from the gate
# pads and runs over the ring for the area rule (M2.d).
set x_sy [strip MSY 0]
set y_sy [get MSY y]
rect metal2 [ring_side MSY left] [expr {$y_sy - 0.1}] [expr {$x_sy + 0.15}] [expr {$y_sy + 0.1}]
rect via1 [expr {$x_sy - 0.1}] [expr {$y_sy - 0.1}] [expr {$x_sy + 0.1}] [expr {$y_sy + 0.1}]
rect via2 [expr {$x_sy - 0.1}] [expr {$y_sy - 0.1}] [expr {$x_sy + 0.1}] [expr {$y_sy + 0.1}]
stack via3 $x_sy $y_sy

# ----------------------------------------------------------------------------
# VBP MIM: bottom plate on the supply rail, top plate down to the VBP wire
# ----------------------------------------------------------------------------

# The kit's cell has its Metal5 plate 0.6 um past the MIM and TopMetal1 0.2 um
# inside it. The plate sits 0.6 um above the supply rail, and the rail's via
# stacks keep their Via4 over 0.81 um from the MIM (MIM.i).
set plate_bottom [expr {[lindex $vdd_rail 1] + 0.6}]
set mim_half     [expr {$mim_side / 2.0 + 0.6}]
set x_mim        [expr {$right_edge / 2.0}]
set y_mim        [expr {$plate_bottom + $mim_half}]
place $mim $x_mim $y_mim

set y_rail [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
foreach x [list 1.0 [expr {$right_edge - 1.0}]] {
    stack {via1 via2 via3 via4} $x $y_rail
    rect metal5 [expr {$x - 0.3}] [expr {$y_rail - 0.3}] [expr {$x + 0.3}] [expr {$plate_bottom + 0.3}]
}

# VBP wire to a TopVia1 right of XMPC, under a TopMetal1 tab of the
# top plate, 1.8 um wide for the TopMetal1 width rule. Magic writes a
# TopVia1 cut only into a Via5 area 0.1 um past the 0.42 um cut.
set x_top [expr {$nwell_right + 2.5}]
set y_top [expr {[lindex $vdd_rail 1] - 0.5}]
hwire metal3 [strip MB 1] $x_top $y_vbp
stack via3 $x_top $y_vbp
vwire metal4 $x_top [expr {$y_vbp - 0.2}] [expr {$y_top + 0.2}]
stack via4 $x_top $y_top
rect metal5 [expr {$x_top - 0.35}] [expr {$y_top - 0.35}] [expr {$x_top + 0.35}] [expr {$y_top + 0.35}]
rect via5   [expr {$x_top - 0.31}] [expr {$y_top - 0.31}] [expr {$x_top + 0.31}] [expr {$y_top + 0.31}]
rect metal6 [expr {$x_top - 0.9}] [expr {$y_top - 0.65}] [expr {$x_top + 0.9}] [expr {$plate_bottom + 1.6}]

# VBP on to XMSP's drain
hwire metal3 $x_top [strip MSP 0] $y_vbp
stack via3 [strip MSP 0] $y_vbp
strip_via MSP 0 $y_pdrain {via2 via3}
vwire metal4 [strip MSP 0] [expr {$y_pdrain - 0.15}] [expr {$y_vbp + 0.15}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port IBIAS   metal3 [expr {([get MB x] + [get MN1 x]) / 2.0}] $y_ibias
port VCAS    metal4 $x_vcas [expr {$n_top + 2.0}]
port VBP     metal3 [expr {$x_top - 1.0}] $y_vbp
port VBS     metal4 [strip MBS 1] [expr {$n_top + 2.0}]
port STANDBY metal4 $x_standby 0.4
port VFOLLOW metal3 [expr {$right_edge - 0.3}] $y_amp
port VDD     metal1 0.4 $y_rail
port VSS     metal1 0.4 0.4

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load bias
select top cell
puts "bias box: [box values]"
gds write $out/bias_magic.gds
quit -noprompt
