# ============================================================================
# footprint.tcl    Coil footprint estimate from the kit's inductor geometry
# ============================================================================

# Usage: tclsh meas/footprint.tcl, from the project's root after
# `make layout`. Prints each coil's octagon and the chain's footprint.
#
# Each coil is sized as an octagonal spiral of the kit's inductor cells, at
# their default trace width and spacing, by the modified Wheeler formula
# (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar
# spiral inductances", section II):
#
#     L = K1 mu0 n^2 d_avg / (1 + K2 rho),  K1 = 2.25, K2 = 3.55
#     d_avg = (d_out + d_in) / 2,  rho = (d_out - d_in) / (d_out + d_in)
#     d_out = d_in + 2 n w + 2 (n - 1) s
#
# with d_in the kit's inner distance d. At their defaults the kit's
# inductor2 and inductor3 cells give 33.2 and 215.5 pH by it, against the
# cells' own estimates of 33.3 and 221.5 pH. The coil takes the turn count that
# gives the smallest outer size, and each keeps a clear margin around it.
# This is an estimate: no coil is drawn or extracted.

namespace eval footprint {
    variable mu0       [expr {4.0e-7 * acos(-1.0)}]
    variable k1        2.25
    variable k2        3.55

    # kit inductor defaults, in um
    variable width_um  2.0
    variable space_um  2.1

    # drawing grid of the kit's cells, in um
    variable grid_um   0.005

    # clear margin on each side, in um
    variable margin_um 15.0

    variable most_turns 6
}

# Inductance of an octagon, in henry
proc footprint::wheeler {turns width_um space_um inner_um} {
    variable mu0
    variable k1
    variable k2
    set outer [expr {$inner_um + 2.0 * $turns * $width_um + 2.0 * ($turns - 1) * $space_um}]
    set average [expr {($outer + $inner_um) / 2.0}]
    set fill [expr {($outer - $inner_um) / ($outer + $inner_um)}]
    return [expr {$k1 * $mu0 * $turns * $turns * $average * 1e-6 / (1.0 + $k2 * $fill)}]
}

# Outer size of an octagon, in um
proc footprint::outer {turns width_um space_um inner_um} {
    return [expr {$inner_um + 2.0 * $turns * $width_um + 2.0 * ($turns - 1) * $space_um}]
}

# Value floored to the drawing grid, as the kit's cells round
proc footprint::on_grid {value} {
    variable grid_um
    return [expr {floor($value / $grid_um + 1e-6) * $grid_um}]
}

# Least inner distance of a turn count, as the kit's inductor cells give it
proc footprint::least_inner {turns} {
    variable width_um
    variable space_um
    set w $width_um
    set s $space_um
    set root2 [expr {sqrt(2.0)}]
    if {$turns == 1} {
        return [expr {[on_grid [expr {($s + 2.0 * $w) * (1.0 + $root2) / 2.0 + 0.01}]] * 2.0}]
    }
    set corner [expr {[on_grid [expr {$w / $root2 + $s / 2.0}]] + [on_grid [expr {$s * 0.4143}]]}]
    if {$turns == 2} {
        return [on_grid [expr {($corner + 0.02 + $w) * 2.0 * (1.0 + $root2) + 0.01}]]
    }
    return [on_grid [expr {($corner * 2.0 + 2.0 * $s + 4.0 * $w) * (1.0 + $root2)}]]
}

# Inner distance for an inductance, by bisection, or "" below the least
proc footprint::solve_inner {henry turns} {
    variable width_um
    variable space_um
    set low [least_inner $turns]
    if {[wheeler $turns $width_um $space_um $low] > $henry} {
        return ""
    }
    set high 2000.0
    if {[wheeler $turns $width_um $space_um $high] < $henry} {
        error "footprint: $henry H needs more than 2 mm at $turns turns"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[wheeler $turns $width_um $space_um $middle] < $henry} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Smallest octagon for an inductance: turns, inner and outer size in um
proc footprint::coil {henry} {
    variable width_um
    variable space_um
    variable most_turns
    if {!($henry > 0.0)} {
        error "footprint: inductance '$henry' is not positive"
    }
    set best {}
    for {set turns 1} {$turns <= $most_turns} {incr turns} {
        set inner [solve_inner $henry $turns]
        if {$inner eq ""} {
            continue
        }
        set size [outer $turns $width_um $space_um $inner]
        if {$best eq "" || $size < [lindex $best 2]} {
            set best [list $turns $inner $size]
        }
    }
    if {$best eq ""} {
        error "footprint: no octagon of up to $most_turns turns gives $henry H"
    }
    return $best
}

# Coil instances of a SPICE file, each {name henry}
proc footprint::coils_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set coils {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields end-1] ne "coil"} {
            continue
        }
        if {![regexp -nocase {^l=([0-9.]+)n$} [lindex $fields end] -> nano]} {
            error "footprint: unparsed coil line in $path: $line"
        }
        lappend coils [list [lindex $fields 0] [expr {$nano * 1e-9}]]
    }
    return $coils
}

# Drawn size of a block from its Magic log, in um
proc footprint::block_size {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {box: (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2]} {
        error "footprint: $path reports no box"
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc footprint::main {} {
    variable margin_um
    set root [pwd]

    # coils
    set coil_area 0.0
    set count 0
    foreach file {lna lattice buffer} {
        foreach entry [coils_of [file join $root ip $file.sp]] {
            lassign $entry name henry
            lassign [coil $henry] turns inner size
            set side [expr {$size + 2.0 * $margin_um}]
            puts [format "coil %-10s %-8s %5.2f nH  %d turns  inner %6.1f um  outer %6.1f um  with margin %8.0f um2" \
                      $name $file [expr {$henry * 1e9}] $turns $inner $size [expr {$side * $side}]]
            set coil_area [expr {$coil_area + $side * $side}]
            incr count
        }
    }

    # drawn blocks
    set block_area 0.0
    foreach block {lna_core bias lattice_core buffer_core} {
        lassign [block_size [file join $root build layout $block.magic.log]] width height
        puts [format "block %-12s %6.1f um by %6.1f um  %8.0f um2" $block $width $height [expr {$width * $height}]]
        set block_area [expr {$block_area + $width * $height}]
    }
    puts [format "coils = %d" $count]
    puts [format "coil_area_um2 = %.0f" $coil_area]
    puts [format "block_area_um2 = %.0f" $block_area]
    puts [format "footprint_mm2 = %.3f" [expr {($coil_area + $block_area) * 1e-6}]]
}

if {[info exists argv0] && [file tail $argv0] eq "footprint.tcl"} {
    if {[catch {footprint::main} message]} {
        puts stderr $message
        exit 1
    }
}
