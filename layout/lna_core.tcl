# ============================================================================
# lna_core.tcl    Magic layout of the LNA core without its coils
# ============================================================================

# Run from the project's root by `make layout`. It draws the P half (input
# MIM, input device, cascode, both bleeds, feedback rppd and output MIM) once
# and places it twice, mirrored about the block's vertical axis, with the two
# bias decoupling MIMs on the axis. Magic's GDS goes to
# build/layout/lna_core_magic.gds, and layout/extblock.py adds the
# resistors' EXTBlock to it.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# The input device's 300 um in 70 fingers is 4.2857 um a finger. The kit's
# generator centres each finger, so its width moves to the 10 nm grid, and
# 4.29 um gives 300.3 um.
set input_finger      4.29
set input_fingers     70
set cascode_finger    6.25
set cascode_fingers   48
set bleed_finger      3.6
set bleed_length      0.18
set drain_bleeds      40
set source_bleeds     30
set feedback_width    2.0
set feedback_length   2.25
set coupling_side     63.2
set decoupling_side   36.5

# ----------------------------------------------------------------------------
# Drawing helpers, in microns
# ----------------------------------------------------------------------------

# Stack from Metal2 up to TopMetal1 on a 1.8 um square, one TopVia1 cut
proc stack {x y} {
    foreach metal {metal2 metal3 metal4 metal5 metal6} {
        rect $metal [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    }
    foreach cut {via2 via3 via4} {
        rect $cut [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# ----------------------------------------------------------------------------
# Strips and bars of the kit's MOS generator
# ----------------------------------------------------------------------------

# A device of nf fingers of width w and length l, centred at (xc, yc), has
# its nf + 1 source and drain strips on Metal1 at a pitch of l + 0.38 um.
# Even strips take one net and odd strips the other, each through Via1 to a
# Metal2 bar over one half of the strips, and the two bars keep 0.25 um
# apart. Drawn in full, a device has its strips w - 0.14 um long, a gate bus
# on Metal2 from w/2 + 0.075 to w/2 + 0.365 um above and below the centre,
# and its guard ring's outer edge w/2 + 0.67 um from the centre. Drawn
# compact (gate contacts on top only, strips contacted over half the width),
# the strips are centred 0.095 um low and w/2 - 0.065 um long, the one bus
# lies from w/2 - 0.02 to w/2 + 0.27 um, and the ring, moved out to clear the
# bottom gate ends (pSD.j), has its edge w/2 + 0.955 um from the centre.
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc strip {xc length fingers k} {
    set p [pitch $length]
    return [expr {$xc - $fingers * $p / 2.0 + $p * $k}]
}

proc geometry {width compact} {
    if {$compact} {
        set centre -0.095
        set reach  [expr {$width / 4.0 - 0.0325}]
        set bus    [expr {$width / 2.0 - 0.02}]
        set ring   [expr {$width / 2.0 + 0.955}]
    } else {
        set centre 0.0
        set reach  [expr {$width / 2.0 - 0.175}]
        set bus    [expr {$width / 2.0 + 0.075}]
        set ring   [expr {$width / 2.0 + 0.67}]
    }
    return [dict create centre $centre reach $reach bus $bus ring $ring \
        outline [expr {$ring + 0.38}]]
}

# Bar edges and centre above (side 1) or below (side -1) the strip centre
proc bar_edges {yc shape side} {
    set centre [expr {$yc + [dict get $shape centre]}]
    set inner  [expr {$centre + $side * 0.125}]
    set outer  [expr {$centre + $side * [dict get $shape reach]}]
    return [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
}

proc bar_y {yc shape side} {
    lassign [bar_edges $yc $shape $side] low high
    return [expr {($low + $high) / 2.0}]
}

proc bar {xc yc shape length fingers parity side} {
    lassign [bar_edges $yc $shape $side] low high
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set x [strip $xc $length $fingers $k]
        rect via1 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]
    }
    set last [expr {$fingers - (($fingers - $parity) % 2)}]
    rect metal2 [expr {[strip $xc $length $fingers $parity] - 0.15}] $low \
                [expr {[strip $xc $length $fingers $last] + 0.15}] $high
}

# Metal3 strap between two bars, with Via2 on each
proc strap {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.3}]
    foreach y [list $y1 $y2] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

proc straps {x1 x2 y1 y2 {step 3.0}} {
    for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + $step}]} {
        strap $x $y1 $y2
    }
}

# Horizontal rail on Metal1 to Metal3, 1 um high, from 0.5 um past the
# axis. Its vias stop 0.5 um short of the axis, so that the two halves' cut
# arrays never overlap.
proc rail {x2 y} {
    foreach metal {metal1 metal2 metal3} {
        rect $metal -0.5 $y $x2 [expr {$y + 1.0}]
    }
    rect via1 0.5 [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.85}]
    rect via2 0.5 [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.85}]
}

# Upper gate bus, covered whole and stretched from x1 to x2
# The generator's bus is 0.2 um high between its 0.29 um via pads, and a
# wire that meets it between two pads leaves notches (M2.b).
proc gate_bus {xc yc shape length fingers x1 x2} {
    set low [expr {$yc + [dict get $shape bus]}]
    rect metal2 [expr {min($x1, [strip $xc $length $fingers 0])}] $low \
                [expr {max($x2, [strip $xc $length $fingers $fingers])}] [expr {$low + 0.29}]
}

# Guard ring's Metal1 stub, 0.4 um wide, 0.1 um into the ring
proc ring_stub {x y_ring y_to} {
    set y_in [expr {$y_ring + ($y_ring > $y_to ? 0.1 : -0.1)}]
    rect metal1 $x [expr {min($y_in, $y_to)}] [expr {$x + 0.4}] [expr {max($y_in, $y_to)}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# The input devices and cascodes are drawn compact: the bottom gate bus,
# the ring's nearness and full-width contacts gave the input gate 42 fF to
# the ring and strips, against 16 fF drawn compact. The bleeds keep the
# reference finger's full contacts.
set mos     {guard 1 conn_gates 1 viasrc 0 viadrn 0 doports 0}
set compact {guard 1 conn_gates 1 viasrc 0 viadrn 0 botc 0 diffcov 50 set_y_to_guard 0.6 doports 0}
set cascode      [magic::gencell_makecell sg13g2::sg13_lv_nmos w $cascode_finger l 0.13 nf $cascode_fingers {*}$compact]
set drain_bleed  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $bleed_finger l $bleed_length nf $drain_bleeds {*}$mos]
set source_bleed [magic::gencell_makecell sg13g2::sg13_lv_pmos w $bleed_finger l $bleed_length nf $source_bleeds {*}$mos]
set feedback     [magic::gencell_makecell sg13g2::rppd w $feedback_width l $feedback_length bar 0 guard 0 doports 0]
set coupling     [magic::gencell_makecell sg13g2::cap_cmim w $coupling_side l $coupling_side doports 0]
set decoupling   [magic::gencell_makecell sg13g2::cap_cmim w $decoupling_side l $decoupling_side doports 0]

# ----------------------------------------------------------------------------
# Floor plan, derived from the sizes
# ----------------------------------------------------------------------------

# MIM outlines carry the 0.6 um Metal5 bottom plate past the MIM. Each MOS
# outline is nf (l + 0.38) / 2 + 0.97 um long either side of the centre.
set coupling_box   [expr {$coupling_side + 1.2}]
set decoupling_box [expr {$decoupling_side + 1.2}]
proc half_length {length fingers} {
    return [expr {$fingers * [pitch $length] / 2.0 + 0.97}]
}
set input_shape   [geometry $input_finger 1]
set cascode_shape [geometry $cascode_finger 1]
set bleed_shape   [geometry $bleed_finger 0]
set input_half    [half_length 0.13 $input_fingers]
set drain_half    [half_length $bleed_length $drain_bleeds]
set source_half   [half_length $bleed_length $source_bleeds]
set input_high    [dict get $input_shape outline]
set cascode_high  [dict get $cascode_shape outline]
set bleed_high    [dict get $bleed_shape outline]

# Columns: devices from the axis out, then the feedback rppd and the MIMs.
# The source bleed's outer edge keeps 13.5 um from the axis for the
# decoupling straps.
set column     [expr {13.5 + 2 * $drain_half + 1.0 + 2 * $source_half - $input_half}]
set drain_x    [expr {$column + $input_half - $drain_half}]
set source_x   [expr {$drain_x - $drain_half - 1.0 - $source_half}]
set feedback_x [expr {$column + $input_half + 2.48}]
set mim_x      [expr {$feedback_x + 1.78 + $coupling_box / 2.0}]

# Rows: ground rail over the VCAS decoupling MIM, input device, cascode,
# bleeds and supply rail. The coupling MIMs stack on the outer edge.
set ground_y   [expr {$decoupling_box + 3.0}]
set input_y    [expr {$ground_y + 1.0 + 1.0 + $input_high}]
set cascode_y  [expr {$input_y + $input_high + 1.0 + $cascode_high}]
set bleed_y    [expr {$cascode_y + $cascode_high + 1.9 + $bleed_high}]
set supply_y   [expr {$bleed_y + $bleed_high + 0.45}]
set feedback_y [expr {$input_y + 4.65}]
set in_y       [expr {$coupling_box / 2.0}]
set out_y      [expr {$coupling_box * 1.5 + 2.0}]
set height     [expr {2.0 * $coupling_box + 2.0}]
set right      [expr {$column + $input_half}]

# upper bus centres
set vcas_y [expr {$cascode_y + [dict get $cascode_shape bus] + 0.145}]
set vbp_y  [expr {$bleed_y + [dict get $bleed_shape bus] + 0.145}]

# ----------------------------------------------------------------------------
# Half: one side of the differential pair
# ----------------------------------------------------------------------------

# Each half's name goes with its input device's finger width.
set halves [list lna_half $input_finger]
foreach {half finger} $halves {
    set input [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger l 0.13 nf $input_fingers {*}$compact]
    set shape [geometry $finger 1]
    start $half
    place $input        $column     $input_y
    place $cascode      $column     $cascode_y
    place $drain_bleed  $drain_x    $bleed_y
    place $source_bleed $source_x   $bleed_y
    place $feedback     $feedback_x $feedback_y
    place $coupling     $mim_x      $in_y
    place $coupling     $mim_x      $out_y

    # input device: sources down to the ground rail, drains up to the cascode
    bar $column $input_y $shape 0.13 $input_fingers 0 -1
    bar $column $input_y $shape 0.13 $input_fingers 1  1
    set input_low [bar_y $input_y $shape -1]
    set input_top [bar_y $input_y $shape  1]
    rail $right $ground_y
    straps [expr {$column - 16.5}] [expr {$column + 16.5}] $input_low [expr {$ground_y + 0.5}]
    set ring_low [expr {$input_y - [dict get $shape ring]}]
    foreach x [list [expr {$column - 17.2}] [expr {$column + 16.8}]] {
        ring_stub $x $ring_low [expr {$ground_y + 0.8}]
    }

    # cascode: sources from the input device, drains up to the drain bleed
    bar $column $cascode_y $cascode_shape 0.13 $cascode_fingers 0 -1
    bar $column $cascode_y $cascode_shape 0.13 $cascode_fingers 1  1
    set cascode_low [bar_y $cascode_y $cascode_shape -1]
    set cascode_top [bar_y $cascode_y $cascode_shape  1]
    straps [expr {$column - 10.5}] [expr {$column + 10.5}] $input_top $cascode_low
    set ring_top [expr {$input_y + [dict get $shape ring]}]
    set ring_low [expr {$cascode_y - [dict get $cascode_shape ring]}]
    foreach x [list [expr {$column - 12.6}] [expr {$column + 12.2}]] {
        ring_stub $x $ring_top [expr {$ring_low + 0.1}]
    }

    # cascode gate bus out to VCAS on the axis
    gate_bus $column $cascode_y $cascode_shape 0.13 $cascode_fingers -0.5 $column

    # bleeds: sources up to the supply rail, drains down
    set ring_top [expr {$bleed_y + [dict get $bleed_shape ring]}]
    foreach {xc fingers} [list $drain_x $drain_bleeds $source_x $source_bleeds] {
        bar $xc $bleed_y $bleed_shape $bleed_length $fingers 0  1
        bar $xc $bleed_y $bleed_shape $bleed_length $fingers 1 -1
        set first [expr {[strip $xc $bleed_length $fingers 0] + 0.6}]
        set last  [expr {[strip $xc $bleed_length $fingers $fingers] - 0.6}]
        straps $first $last [bar_y $bleed_y $bleed_shape 1] [expr {$supply_y + 0.5}] 2.5
        foreach x [list [expr {$xc - 1.5}] [expr {$xc + 1.1}]] {
            ring_stub $x $ring_top [expr {$supply_y + 0.8}]
        }
    }
    rail $right $supply_y
    set bleed_low [bar_y $bleed_y $bleed_shape -1]

    # bleed gate buses joined and out to VBP on the axis
    gate_bus $source_x $bleed_y $bleed_shape $bleed_length $source_bleeds -0.5 $source_x
    gate_bus $drain_x  $bleed_y $bleed_shape $bleed_length $drain_bleeds  $source_x $drain_x

    # cascode drains to the drain bleed
    set first [expr {[strip $drain_x $bleed_length $drain_bleeds 1] + 0.9}]
    set last  [expr {[strip $column 0.13 $cascode_fingers [expr {$cascode_fingers - 1}]] - 0.4}]
    straps $first $last $cascode_top $bleed_low

    # cascode sources out to the source bleed's drains
    set tap [expr {$column - [half_length 0.13 $cascode_fingers] - 0.8}]
    lassign [bar_edges $cascode_y $cascode_shape -1] low high
    rect metal2 [expr {$tap - 0.3}] $low [strip $column 0.13 $cascode_fingers 0] $high
    strap $tap $cascode_low $bleed_low

    # input gate bus out past the ring, down to the input MIM's bottom plate
    # Via4 keeps 0.81 um from the MIM (MIM.i).
    set gate_x [expr {$column + $input_half + 0.2}]
    set plate  [expr {$mim_x - $coupling_box / 2.0}]
    set feed   [expr {$feedback_y - $feedback_length / 2.0 - 0.24}]
    set low    [expr {$input_y - 2.0}]
    set high   [expr {$input_y + 1.2}]
    gate_bus $column $input_y $shape 0.13 $input_fingers $column [expr {$gate_x + 0.3}]
    rect metal2 $gate_x $low [expr {$gate_x + 0.3}] [expr {$feed + 0.185}]
    foreach metal {metal2 metal3 metal4} {
        rect $metal $gate_x $low [expr {$feedback_x + 1.0}] $high
    }
    rect metal5 $gate_x $low [expr {$plate + 0.5}] $high
    foreach cut {via2 via3} {
        rect $cut [expr {$gate_x + 0.3}] [expr {$low + 0.3}] [expr {$feedback_x + 0.7}] [expr {$high - 0.3}]
    }
    rect via4 [expr {$gate_x + 0.3}] [expr {$low + 0.3}] [expr {$plate - 0.3}] [expr {$high - 0.3}]

    # feedback rppd: gate at its lower end, feedback coil at its upper end
    # The cascode drain's bar stops 0.5 um short of the rppd's column, so
    # the coil outside the core closes the feedback from DRAIN to FEEDBACK.
    rect metal2 $gate_x [expr {$feed - 0.185}] [expr {$feedback_x + 0.93}] [expr {$feed + 0.185}]
    set top [expr {$feedback_y + $feedback_length / 2.0 + 0.24}]
    set drain_end [strip $column 0.13 $cascode_fingers [expr {$cascode_fingers - 1}]]
    lassign [bar_edges $cascode_y $cascode_shape 1] low high
    rect metal2 $drain_end $low [expr {$feedback_x - 1.43}] $high
    rect metal2 [expr {$feedback_x - 0.93}] [expr {$top - 0.185}] [expr {$feedback_x + 0.93}] $high

    # output MIM's bottom plate out to the coil terminal
    set low [expr {$out_y - $coupling_box / 2.0}]
    rect metal5 [expr {$feedback_x - 1.0}] [expr {$low + 2.0}] [expr {$plate + 0.5}] [expr {$low + 4.0}]

    # decoupling MIMs' bottom plates to the rails
    # Via4 keeps 0.81 um from the MIM (MIM.i).
    rect metal5 9.5 [expr {$decoupling_box - 0.7}] 10.5 [expr {$ground_y + 1.0}]
    via {via3 via4} 9.6 [expr {$ground_y + 0.1}] 10.4 [expr {$ground_y + 0.9}]
    rect metal5 9.5 $supply_y 10.5 [expr {$height - $decoupling_box + 0.7}]
    via {via3 via4} 9.6 [expr {$supply_y + 0.1}] 10.4 [expr {$supply_y + 0.9}]
}

# ----------------------------------------------------------------------------
# Core: two halves mirrored about the axis, decoupling MIMs on the axis
# ----------------------------------------------------------------------------

start lna_core
place lna_half 0.0 0.0
place lna_half 0.0 0.0 h
place $decoupling 0.0 [expr {$decoupling_box / 2.0}]
place $decoupling 0.0 [expr {$height - $decoupling_box / 2.0}]

# VCAS down to the top plate of its MIM, VBP up to the top plate of its MIM
stack 0.0 $vcas_y
rect metal6 -0.9 [expr {$decoupling_box - 2.0}] 0.9 $vcas_y
stack 0.0 $vbp_y
rect metal6 -0.9 $vbp_y 0.9 [expr {$height - $decoupling_box + 2.0}]

# ports
set drain_y [bar_y $cascode_y $cascode_shape 1]
set tap_x   [expr {$feedback_x - 2.0}]
set coil_y  [expr {$out_y - $coupling_box / 2.0 + 3.0}]
port INP       metal6  $mim_x        $in_y       0.9
port INN       metal6 -$mim_x        $in_y       0.9
port DRAINP    metal2  $tap_x        $drain_y
port DRAINN    metal2 -$tap_x        $drain_y
port FEEDBACKP metal2  $feedback_x   $drain_y
port FEEDBACKN metal2 -$feedback_x   $drain_y
port COILP     metal5  $feedback_x   $coil_y
port COILN     metal5 -$feedback_x   $coil_y
port OUTP      metal6  $mim_x        $out_y      0.9
port OUTN      metal6 -$mim_x        $out_y      0.9
port VCAS      metal6  0.0 [expr {$vcas_y - 5.0}] 0.9
port VBP       metal6  0.0 [expr {$vbp_y + 5.0}]  0.9
port VDD       metal3  0.0 [expr {$supply_y + 0.5}]
port VSS       metal3  0.0 [expr {$ground_y + 0.5}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load lna_core
select top cell
puts "core box: [box values]"
gds write $out/lna_core_magic.gds
quit -noprompt
