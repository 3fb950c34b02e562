# ============================================================================
# buffer_core.tcl    Magic layout of the drawn output buffer
# ============================================================================

# Run from the project's root by `make layout-buffer_core`. It draws the P
# half (right of the axis) once and places it twice, the N half mirrored
# about the vertical axis. The top cell adds the two cross-drive wires, the
# rails and the ports. The gate bias resistors return to VFOLLOW, the
# follower-gate supply, which runs on Metal4 over the bottom VDD rail and
# across the axis. Magic's GDS goes to build/layout/buffer_core_magic.gds,
# and layout/extblock.py adds the resistors' EXTBlock to it.
#
# Half floor plan, axis at x = 0:
#   top band     cross-drive MIM (inner) and output MIM (outer)
#   channel      the two crossing wires
#   bottom band  input coupling MIM (inner), sink, follower, resistors (outer)

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Device sizes, as in ip/buffer_core.sp
# ----------------------------------------------------------------------------

# follower and cross-driven sink: finger width, length, fingers
set follower_w   2.0
set follower_l   0.13
set follower_nf  70
set sink_w       4.0
set sink_l       0.2
set sink_nf      45

# rppd width and length
set term_w       10.0
set term_l       2.8
set load_w       20.0
set load_l       7.5
set bias_w       0.5
set bias_l       40.0

# MIM sides
set couple_side  40.0
set cross_side   40.0
set output_side  63.2

# ----------------------------------------------------------------------------
# Drawing helpers, in microns
# ----------------------------------------------------------------------------

# A MIM top plate taken down to Metal3 at (x, y): TopMetal1 pad at the
# 1.64 um width rule, one TopVia1 with 0.42 um of TopMetal1 round it, and
# Via4 and Via3 stacked under it. Magic cuts a 0.42 um TopVia1 only from a
# via5 area of 0.62 um.
proc top_plate_down {x y} {
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via {via3 via4} [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Kit NMOS drawn with its gate strap on top only, no Metal2 on its strips
# and no guard ring of the generator's, centred at (x0, y0). Strip k lies at
# x0 - nf p / 2 + k p with p = l + 0.38, the diffusion reaches 0.15 um past
# the end strips and is centred 0.095 um below y0, and the Metal2 gate strap
# lies w/2 - 0.02 to w/2 + 0.27 above y0. Full contact coverage gives strips
# of w - 0.14 um, and half coverage w/2 - 0.07 um. Metal2 on every strip
# (the generator's default) and gate straps 0.145 um from the generator's
# guard-ring metal more than doubled the follower's source and gate
# capacitance, and the generator's ring with one gate strap breaks pSD.j.
proc strip_x {x0 l nf k} {
    set pitch [expr {$l + 0.38}]
    return [expr {$x0 - $nf * $pitch / 2.0 + $k * $pitch}]
}

# Metal2 bars across the strips, 0.45 um tall at the strips' two ends: the
# strips of parity `upper` go to the upper bar, which keeps 0.28 um from the
# gate strap, and the others to the lower bar. The strips' Metal1 spans
# `reach` about y0 - 0.095, the diffusion's centre. Returns the bars' y
# ranges, upper first.
proc strip_bars {x0 y0 w l nf upper reach} {
    set first [strip_x $x0 $l $nf 0]
    set last  [strip_x $x0 $l $nf $nf]
    set high  [expr {min($y0 - 0.095 + $reach, $y0 + $w / 2.0 - 0.30)}]
    set low   [expr {$y0 - 0.095 - $reach}]
    set top   [list [expr {$high - 0.45}] $high]
    set bot   [list $low [expr {$low + 0.45}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $x0 $l $nf $k]
        lassign [expr {$k % 2 == $upper ? $top : $bot}] y1 y2
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    foreach bar [list $top $bot] {
        lassign $bar y1 y2
        rect metal2 [expr {$first - 0.13}] $y1 [expr {$last + 0.13}] $y2
    }
    return [list $top $bot]
}

# Gate strap to a Metal3 line at its left end; returns the line's centre.
proc gate_tap {x0 y0 w l nf} {
    set first [strip_x $x0 $l $nf 0]
    set y     [expr {$y0 + $w / 2.0 + 0.125}]
    rect via2   $first [expr {$y - 0.1}] [expr {$first + 1.0}] [expr {$y + 0.1}]
    rect metal3 $first [expr {$y - 0.145}] [expr {$first + 1.0}] [expr {$y + 0.145}]
    return $y
}

# Substrate ring round a device at (x0, y0) whose diffusion reaches `half`
# past x0: 0.6 um clear of the diffusion at the sides and below (pSD.j wants
# 0.3 um from the gate) and 1 um clear of the gate poly above, so that its
# Metal1 adds little to the gate. Contacts run all round (LU.d1), with
# Metal1 0.05 um past them on every side for the corners (M1.c1). Returns
# the ring's outer box.
proc guard_ring {x0 y0 half w} {
    set xa [expr {$x0 - $half - 0.9}]
    set xb [expr {$x0 + $half + 0.9}]
    set ya [expr {$y0 - $w / 2.0 - 0.095 - 0.9}]
    set yb [expr {$y0 + $w / 2.0 + 0.275 + 1.3}]
    foreach {a b c d} [list $xa $ya $xb [expr {$ya + 0.3}]  $xa [expr {$yb - 0.3}] $xb $yb \
                            $xa $ya [expr {$xa + 0.3}] $yb  [expr {$xb - 0.3}] $ya $xb $yb] {
        rect psd $a $b $c $d
    }
    set xc [expr {$xa + 0.07}]
    set xd [expr {$xb - 0.07}]
    set yc [expr {$ya + 0.07}]
    set yd [expr {$yb - 0.07}]
    foreach {a b c d} [list $xc $yc $xd [expr {$yc + 0.16}]  $xc [expr {$yd - 0.16}] $xd $yd \
                            $xc $yc [expr {$xc + 0.16}] $yd  [expr {$xd - 0.16}] $yc $xd $yd] {
        rect psc $a $b $c $d
        rect metal1 [expr {$a - 0.05}] [expr {$b - 0.05}] [expr {$c + 0.05}] [expr {$d + 0.05}]
    }
    return [list $xa $ya $xb $yb]
}

# Bar stacked up to Metal5 over its whole length
proc bar_up {x1 x2 bar} {
    lassign $bar y1 y2
    via {via2 via3 via4} [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

set lean     {guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 doports 0}
set follower [magic::gencell_makecell sg13g2::sg13_lv_nmos w $follower_w l $follower_l nf $follower_nf {*}$lean]
set sink     [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sink_w l $sink_l nf $sink_nf diffcov 50 {*}$lean]
set term     [magic::gencell_makecell sg13g2::rppd w $term_w l $term_l bar 0 guard 0 doports 0]
set load     [magic::gencell_makecell sg13g2::rppd w $load_w l $load_l bar 0 guard 0 doports 0]
set bias     [magic::gencell_makecell sg13g2::rppd w $bias_w l $bias_l bar 0 guard 0 doports 0]

# The generator stops a MIM at 30 um a side; the kit's own limit is 5625 um2
# (MIM.g), which every MIM here keeps.
set couple   [magic::gencell_makecell sg13g2::cap_cmim w $couple_side l $couple_side wmax 75 lmax 75 doports 0]
set cross    [magic::gencell_makecell sg13g2::cap_cmim w $cross_side l $cross_side wmax 75 lmax 75 doports 0]
set output   [magic::gencell_makecell sg13g2::cap_cmim w $output_side l $output_side wmax 75 lmax 75 doports 0]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Metal5 plates are 0.6 um past each MIM, TopMetal1 0.2 um inside it.
set inner_x0   2.0
set inner_w    [expr {max($couple_side, $cross_side) + 1.2}]
set inner_x1   [expr {$inner_x0 + $inner_w}]
set inner_x    [expr {$inner_x0 + $inner_w / 2.0}]
set gap        5.0
set outer_x0   [expr {$inner_x1 + $gap}]
set outer_x    [expr {$outer_x0 + ($output_side + 1.2) / 2.0}]
set outer_x1   [expr {$outer_x0 + $output_side + 1.2}]

# top plate taps in the gap, close to the inner plates
set tap_x      [expr {$inner_x1 + 1.2}]

set bottom_h   [expr {$couple_side + 1.2}]
set channel    8.0
set top_y0     [expr {$bottom_h + $channel}]
set couple_y   [expr {$bottom_h / 2.0}]
set cross_y    [expr {$top_y0 + ($cross_side + 1.2) / 2.0}]
set output_y   [expr {$top_y0 + ($output_side + 1.2) / 2.0}]
set top_y1     [expr {$top_y0 + $output_side + 1.2}]

# devices of the bottom band, at the inner edge of the outer column, each
# diffusion `half` past its centre and each ring w/2 + 0.995 below and
# w/2 + 1.575 above the device's centre
set follower_half [expr {$follower_nf * ($follower_l + 0.38) / 2.0 + 0.15}]
set sink_half  [expr {$sink_nf * ($sink_l + 0.38) / 2.0 + 0.15}]
set device_x   [expr {$outer_x0 + 1.0 + $follower_half + 0.9}]
set sink_y     [expr {$bottom_h - 0.7 - $sink_w / 2.0 - 1.575}]
set follower_y [expr {$sink_y - $sink_w / 2.0 - 0.995 - 0.5 - 1.575 - $follower_w / 2.0}]
set load_y     [expr {$follower_y - $follower_w / 2.0 - 0.995 - 1.0 - $load_l / 2.0 - 0.61}]
set bias_y     [expr {$load_y - $load_l / 2.0 - 0.61 - 2.5}]
set bias_x     [expr {$outer_x0 - 2.0 + $bias_l / 2.0}]
set term_x     [expr {$outer_x0 + 1.6 + $term_w / 2.0}]
set term_y     6.0

# rails outside the outer column
set vss_x0     [expr {$outer_x1 + 1.5}]
set vss_x1     [expr {$vss_x0 + 2.0}]
set vdd_x0     [expr {$vss_x1 + 1.0}]
set vdd_x1     [expr {$vdd_x0 + 2.0}]
set rail_top   $bottom_h

# sink bias resistor above the cross MIM
set sink_bias_y     [expr {$top_y0 + $cross_side + 1.2 + 0.5 * ($output_side - $cross_side)}]
set sink_bias_left  [expr {$inner_x - $bias_l / 2.0 - 0.24}]
set sink_bias_right [expr {$inner_x + $bias_l / 2.0 + 0.24}]

# crossing wires: source stubs at the outer column's inner edge, cross MIM
# stubs at the inner plates' corner by the axis
set source_stub [expr {$outer_x0 + 1.0}]
set cross_stub  [expr {$inner_x0 + 1.3}]
set track_a     [expr {$bottom_h + 4.5}]
set track_b     [expr {$bottom_h + 2.5}]

# ----------------------------------------------------------------------------
# Half: the P side, drawn once
# ----------------------------------------------------------------------------

start buffer_half

# MIMs
place $couple $inner_x $couple_y
place $cross  $inner_x $cross_y
place $output $outer_x $output_y

# devices
place $sink     $device_x $sink_y
place $follower $device_x $follower_y
place $load     $device_x $load_y
place $bias     $bias_x   $bias_y 90
place $term     $term_x   $term_y
place $bias     $inner_x  $sink_bias_y 90

set f_ring [guard_ring $device_x $follower_y $follower_half $follower_w]
set s_ring [guard_ring $device_x $sink_y $sink_half $sink_w]

set f_first [strip_x $device_x $follower_l $follower_nf 0]
set f_last  [strip_x $device_x $follower_l $follower_nf $follower_nf]
set s_first [strip_x $device_x $sink_l $sink_nf 0]
set s_last  [strip_x $device_x $sink_l $sink_nf $sink_nf]

# follower: source (odd strips) under the gate strap, drain (even) below
lassign [strip_bars $device_x $follower_y $follower_w $follower_l $follower_nf 1 [expr {$follower_w / 2.0 - 0.07}]] f_source f_drain

# sink: source (even strips) under the gate strap, drain (odd) below, so
# that its gate meets none of the follower-source metal. Its contacts cover
# half of each finger, which halves the strips' side capacitance between the
# source node and VSS, and the sink's current needs no more.
lassign [strip_bars $device_x $sink_y $sink_w $sink_l $sink_nf 0 [expr {$sink_w / 4.0 - 0.035}]] s_source s_drain

# source node: follower source and sink drain bars, the load's upper end and
# a Metal5 strap to the output MIM's bottom plate
bar_up $f_first $f_last $f_source
bar_up $s_first $s_last $s_drain
set load_top [expr {$load_y + $load_l / 2.0 + 0.24}]
set load_bot [expr {$load_y - $load_l / 2.0 - 0.24}]
set load_x0  [expr {$device_x - $load_w / 2.0 + 0.3}]
set load_x1  [expr {$device_x + $load_w / 2.0 - 0.3}]
via {via2 via3 via4} $load_x0 [expr {$load_top - 0.1}] $load_x1 [expr {$load_top + 0.1}]
rect metal5 [expr {$device_x - 1.5}] [expr {$load_top - 0.15}] [expr {$device_x + 1.5}] [expr {$top_y0 + 0.1}]

# source stub into the channel for the crossing wire
rect metal5 $outer_x0 [expr {$bottom_h + 1.8}] [expr {$outer_x0 + 2.0}] [expr {$top_y0 + 0.1}]

# load's lower end to the VSS rail
rect metal2 $load_x0 [expr {$load_bot - 0.185}] $vss_x1 [expr {$load_bot + 0.185}]

# follower drain to the VDD rail on Metal3 past the VSS rail
lassign $f_drain y1 y2
rect metal2 $f_last $y1 [expr {$vss_x0 - 0.6}] $y2
via via2 [expr {$vss_x0 - 1.4}] [expr {$y1 + 0.1}] [expr {$vss_x0 - 0.7}] [expr {$y2 - 0.1}]
rect metal3 [expr {$vss_x0 - 1.45}] $y1 $vdd_x1 $y2

# sink source to the VSS rail
lassign $s_source y1 y2
rect metal2 $s_last $y1 $vss_x1 $y2

# guard rings to the VSS rail
rect metal1 [expr {[lindex $f_ring 2] - 0.23}] [expr {$follower_y - 0.2}] $vss_x1 [expr {$follower_y + 0.2}]
rect metal1 [expr {[lindex $s_ring 2] - 0.23}] [expr {$sink_y - 0.2}] $vss_x1 [expr {$sink_y + 0.2}]

# gate: input MIM top plate to the follower's gate strap and the gate bias
# resistor, whose end rises in the gap clear of the follower
set f_gate [gate_tap $device_x $follower_y $follower_w $follower_l $follower_nf]
rect metal6 [expr {$inner_x1 - 1.2}] [expr {$f_gate - 0.9}] $tap_x [expr {$f_gate + 0.9}]
top_plate_down $tap_x $f_gate
rect metal3 [expr {$tap_x - 0.15}] [expr {$f_gate - 0.145}] [expr {$f_first + 0.5}] [expr {$f_gate + 0.145}]
set bias_left  [expr {$bias_x - $bias_l / 2.0 - 0.24}]
set bias_right [expr {$bias_x + $bias_l / 2.0 + 0.24}]
resistor_end $bias_left  $bias_y
resistor_end $bias_right $bias_y
via via2 [expr {$bias_left - 0.1}] [expr {$bias_y - 0.1}] [expr {$bias_left + 0.1}] [expr {$bias_y + 0.1}]
rect metal3 [expr {$bias_left - 0.15}] [expr {$bias_y - 0.15}] [expr {$bias_left + 0.15}] [expr {$f_gate + 0.145}]

# gate bias resistor down to VFOLLOW, with Metal3 grown for its area rule
via {via2 via3} [expr {$bias_right - 0.1}] [expr {$bias_y - 0.1}] [expr {$bias_right + 0.1}] [expr {$bias_y + 0.1}]
rect metal3 [expr {$bias_right - 0.2}] [expr {$bias_y - 0.2}] [expr {$bias_right + 0.2}] [expr {$bias_y + 0.2}]
rect metal4 [expr {$bias_right - 0.15}] -4.6 [expr {$bias_right + 0.15}] [expr {$bias_y + 0.15}]

# sink gate: cross MIM top plate to the sink's gate strap and the sink bias
# resistor, along the cross MIM's edge, whose bottom plate is the opposite
# source
set s_gate [gate_tap $device_x $sink_y $sink_w $sink_l $sink_nf]
set k_tap  [expr {$top_y0 + 2.5}]
rect metal6 [expr {$inner_x1 - 1.2}] [expr {$k_tap - 0.9}] $tap_x [expr {$k_tap + 0.9}]
top_plate_down $tap_x $k_tap
rect metal3 [expr {$tap_x - 0.15}] [expr {$s_gate - 0.145}] [expr {$tap_x + 0.15}] [expr {$sink_bias_y + 0.15}]
rect metal3 [expr {$tap_x - 0.15}] [expr {$s_gate - 0.145}] [expr {$s_first + 0.5}] [expr {$s_gate + 0.145}]
resistor_end $sink_bias_right $sink_bias_y
resistor_end $sink_bias_left  $sink_bias_y
via via2 [expr {$sink_bias_right - 0.1}] [expr {$sink_bias_y - 0.1}] [expr {$sink_bias_right + 0.1}] [expr {$sink_bias_y + 0.1}]
rect metal3 [expr {$sink_bias_right - 0.15}] [expr {$sink_bias_y - 0.15}] [expr {$tap_x + 0.15}] [expr {$sink_bias_y + 0.15}]

# input: coupling MIM bottom plate to the termination's upper end
set term_top [expr {$term_y + $term_l / 2.0 + 0.24}]
set term_bot [expr {$term_y - $term_l / 2.0 - 0.24}]
set term_x0  [expr {$term_x - $term_w / 2.0 + 0.3}]
set term_x1  [expr {$term_x + $term_w / 2.0 - 0.3}]
via {via2 via3 via4} $term_x0 [expr {$term_top - 0.1}] $term_x1 [expr {$term_top + 0.1}]
rect metal5 [expr {$inner_x1 - 0.1}] [expr {$term_top - 0.4}] $term_x1 [expr {$term_top + 0.4}]

# termination's lower end to the bottom VSS rail
rect metal2 $term_x0 -2.6 $term_x1 [expr {$term_bot + 0.185}]

# crossing wire's stub under the cross MIM
rect metal5 [expr {$cross_stub - 1.0}] [expr {$bottom_h + 1.8}] [expr {$cross_stub + 1.0}] [expr {$top_y0 + 0.1}]

# rails
rect metal1 $vss_x0 -2.6 $vss_x1 $rail_top
rect metal2 $vss_x0 -2.6 $vss_x1 $rail_top
rect metal3 $vdd_x0 -4.6 $vdd_x1 $rail_top
rect metal1 0.0 -2.6 $vss_x1 -1.0
rect metal2 0.0 -2.6 $vss_x1 -1.0
rect metal3 0.0 -4.6 $vdd_x1 -3.0
rect metal4 0.0 -4.6 [expr {$bias_right + 0.15}] -3.0
via via1 [expr {$vss_x0 + 0.2}] -2.4 [expr {$vss_x1 - 0.2}] [expr {$rail_top - 0.2}]

# ----------------------------------------------------------------------------
# Top: both halves, the crossing wires, the VBS link and the ports
# ----------------------------------------------------------------------------

start buffer_core
place buffer_half 0.0 0.0
place buffer_half 0.0 0.0 h

# Crossing wires: each runs on Metal4 from its own side's source stub to the
# stub under the other side's cross MIM, with one Via4 at each end. The two
# are mirror images shifted by one track, so each has the same metals,
# length and vias, and each passes once under the other's stub.
foreach {side track} [list 1 $track_a -1 $track_b] {
    set from [expr {-$side * $source_stub}]
    set to   [expr {$side * $cross_stub}]
    rect metal4 [expr {min($from, $to) - 0.5}] [expr {$track - 0.5}] [expr {max($from, $to) + 0.5}] [expr {$track + 0.5}]
    via via4 [expr {$from - 0.35}] [expr {$track - 0.35}] [expr {$from + 0.35}] [expr {$track + 0.35}]
    via via4 [expr {$to - 0.35}] [expr {$track - 0.35}] [expr {$to + 0.35}] [expr {$track + 0.35}]
}

# VBS across the axis between the sink bias resistors
rect metal2 [expr {-$sink_bias_left}] [expr {$sink_bias_y - 0.2}] $sink_bias_left [expr {$sink_bias_y + 0.2}]

# ports
port INP     metal5 $inner_x  1.0
port INN     metal5 [expr {-$inner_x}] 1.0
port OUTP    metal6 $outer_x  [expr {$top_y1 - 1.5}]
port OUTN    metal6 [expr {-$outer_x}] [expr {$top_y1 - 1.5}]
port VBS     metal2 0.0 $sink_bias_y
port VFOLLOW metal4 0.0 -4.2
port VDD     metal3 0.0 -3.8
port VSS     metal2 0.0 -1.8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load buffer_core
select top cell
puts "buffer_core box: [box values]"
gds write $out/buffer_core_magic.gds
quit -noprompt
