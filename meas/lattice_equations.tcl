# ============================================================================
# lattice_equations.tcl    Symmetric lattice all-pass equations, both states
# ============================================================================

namespace eval lattice {
    namespace export sparameters sweep image_impedance allpass_s21 read_case

    variable pi [expr {acos(-1.0)}]

    # Element values of the drawn lattice at tt
    # Ron, Coff and the core's own port and island capacitance come from the
    # elements bench of signoff/lattice_core.toml on the extracted core at tt
    # (4.87 ohm, 73.65 fF across an off switch with its MIM, 90.04 fF on a
    # port and 44.8 fF on an island). Coff holds the 23.9 fF of drawn metal
    # across each switch. The port adds the lattice bench's 60 fF stand-in and
    # the 5 fF outer wire, and the island the coil's 9 fF of oxide and its 5 fF
    # wire. The island capacitance is not in the paper's two-element arm and
    # is set to 0 to reproduce the paper's equations.
    variable design [dict create \
        kind      switched  \
        r0        160.0     \
        l         1.8e-9    \
        coil_q    12.0      \
        q_freq    5.0e9     \
        ron       4.87      \
        cmim      20.0e-15  \
        coff      53.65e-15 \
        cport     155.0e-15 \
        cisland   58.8e-15]

    variable keys [dict create \
        ideal    {r0 l c cport} \
        switched {r0 l coil_q q_freq ron cmim coff cport cisland}]
}

# ----------------------------------------------------------------------------
# Complex numbers as {re im}
# ----------------------------------------------------------------------------

proc lattice::complex {re {im 0.0}} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc lattice::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc lattice::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc lattice::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc lattice::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "lattice: division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc lattice::scale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc lattice::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc lattice::decibels {a} {
    return [expr {20.0 * log10([magnitude $a])}]
}

proc lattice::degrees {a} {
    variable pi
    lassign $a ar ai
    return [expr {atan2($ai, $ar) * 180.0 / $pi}]
}

# Principal square root
proc lattice::square_root {a} {
    set radius [expr {sqrt([magnitude $a])}]
    lassign $a ar ai
    set half [expr {atan2($ai, $ar) / 2.0}]
    return [list [expr {$radius * cos($half)}] [expr {$radius * sin($half)}]]
}

# ----------------------------------------------------------------------------
# Ideal lattice
# ----------------------------------------------------------------------------

# Image impedance of a symmetric lattice, sqrt(Za Zb)
proc lattice::image_impedance {za zb} {
    return [square_root [multiply $za $zb]]
}

# S21 of a constant-R lattice, (R0 - Za) / (R0 + Za)
# This holds only while Za Zb = R0^2. The swapped state puts Zb in place of
# Za, which gives (Za - R0) / (Za + R0) = -S21 exactly.
proc lattice::allpass_s21 {za r0} {
    set reference [complex $r0]
    return [divide [subtract $reference $za] [add $reference $za]]
}

# Arm impedances of the ideal lattice, series L and cross C, at omega
proc lattice::ideal_arms {l c omega} {
    set series [complex 0.0 [expr {$omega * $l}]]
    set cross  [complex 0.0 [expr {-1.0 / ($omega * $c)}]]
    return [list $series $cross]
}

# Admittances y11 and y12 of an arm that is one impedance
proc lattice::impedance_admittance {z} {
    set y [divide [complex 1.0] $z]
    return [list $y [scale $y -1.0]]
}

# ----------------------------------------------------------------------------
# Switched lattice with its parasitics
# ----------------------------------------------------------------------------

# Chain matrix of a series impedance and of a shunt admittance
proc lattice::series_matrix {z} {
    return [list [complex 1.0] $z [complex 0.0] [complex 1.0]]
}

proc lattice::shunt_matrix {y} {
    return [list [complex 1.0] [complex 0.0] $y [complex 1.0]]
}

proc lattice::chain {first second} {
    lassign $first  a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    return [list \
        [add [multiply $a1 $a2] [multiply $b1 $c2]] \
        [add [multiply $a1 $b2] [multiply $b1 $d2]] \
        [add [multiply $c1 $a2] [multiply $d1 $c2]] \
        [add [multiply $c1 $b2] [multiply $d1 $d2]]]
}

# Coil winding impedance, the ladder of models/coil.sp
# A fixed resistance, then a resistance shunted by a small inductance, with
# the constants of models/coil.sp, so the resistance rises as the square root
# of frequency and the coil is exactly l with Q of coil_q at q_freq. A coil_q
# of 0 stands for a lossless coil.
proc lattice::coil_impedance {l coil_q q_freq omega} {
    variable pi
    if {$coil_q <= 0} {
        return [complex 0.0 [expr {$omega * $l}]]
    }
    set omega_q [expr {2.0 * $pi * $q_freq}]
    set r_q     [expr {$omega_q * $l / $coil_q}]
    set r_fixed [expr {0.51104 * $r_q}]
    set r_skin  [expr {1.15493 * $r_q}]
    set l_skin  [expr {0.85689 * $r_skin / $omega_q}]
    set l_fixed [expr {$l - $l_skin / (1.0 + 0.85689 * 0.85689)}]

    # skin branch, r_skin parallel with l_skin
    set skin_l  [complex 0.0 [expr {$omega * $l_skin}]]
    set skin    [divide [multiply [complex $r_skin] $skin_l] \
                        [add [complex $r_skin] $skin_l]]
    return [add [complex $r_fixed [expr {$omega * $l_fixed}]] $skin]
}

# One arm: switch, island, coil, island, switch
# An on arm is L plus 2 Ron (the paper's equations (1) and (3)). An off arm is
# L in series with two switch positions of Cmim + Coff, that is L in series
# with half of (Cmim + Coff) (the paper's equations (2) and (4)).
proc lattice::arm_matrix {elements on omega} {
    dict with elements {}
    if {$on} {
        set switch [complex $ron]
    } else {
        set switch [complex 0.0 [expr {-1.0 / ($omega * ($cmim + $coff))}]]
    }
    set coil   [coil_impedance $l $coil_q $q_freq $omega]
    set island [complex 0.0 [expr {$omega * $cisland}]]

    set matrix [series_matrix $switch]
    foreach step [list [shunt_matrix $island] [series_matrix $coil] \
                       [shunt_matrix $island] [series_matrix $switch]] {
        set matrix [chain $matrix $step]
    }
    return $matrix
}

# Admittances y11 and y12 of a reciprocal arm from its chain matrix
proc lattice::arm_admittance {matrix} {
    lassign $matrix a b c d
    set y11 [divide $d $b]
    set y12 [divide [complex -1.0] $b]
    return [list $y11 $y12]
}

# Sdd11 and Sdd21 from the arm admittances
# The differential drive is odd about the P/N axis, so one half-circuit with
# nodes AP and BP and R0/2 per side holds it. A series arm adds y11 to each
# node and y12 between them, a cross arm ends on the inverted node and so adds
# -y12. Port capacitance is per node to VSS. Even and odd modes of the half
# circuit then give S11 = (Ge + Go) / 2 and S21 = (Ge - Go) / 2.
proc lattice::solve {r0 cport omega series cross} {
    lassign $series series_y11 series_y12
    lassign $cross  cross_y11  cross_y12
    set z0   [expr {$r0 / 2.0}]
    set port [complex 0.0 [expr {$omega * $cport}]]
    set y11  [add [add $series_y11 $cross_y11] $port]
    set y12  [subtract $series_y12 $cross_y12]

    set one  [complex 1.0]
    set reflections {}
    foreach mode_y [list [add $y11 $y12] [subtract $y11 $y12]] {
        set scaled [scale $mode_y $z0]
        lappend reflections [divide [subtract $one $scaled] [add $one $scaled]]
    }
    lassign $reflections even odd
    return [dict create \
        s11 [scale [add $even $odd] 0.5] \
        s21 [scale [subtract $even $odd] 0.5]]
}

# Sdd11 and Sdd21 of one state at one frequency
# State 0 is low-pass (series L, cross C), state 1 swaps the two arm types.
proc lattice::sparameters {elements state frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set r0    [dict get $elements r0]
    set cport [dict get $elements cport]

    if {[dict get $elements kind] eq "ideal"} {
        lassign [ideal_arms [dict get $elements l] [dict get $elements c] $omega] inductor capacitor
        set low  [impedance_admittance $inductor]
        set high [impedance_admittance $capacitor]
    } else {
        set low  [arm_admittance [arm_matrix $elements 1 $omega]]
        set high [arm_admittance [arm_matrix $elements 0 $omega]]
    }
    if {$state == 0} {
        return [solve $r0 $cport $omega $low $high]
    }
    return [solve $r0 $cport $omega $high $low]
}

# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------

# Check a dict of element values and fill the rest from the design
# An ideal lattice (kind ideal) takes r0, l, c and cport only.
proc lattice::elements {overrides} {
    variable design
    variable keys
    if {[llength $overrides] % 2} {
        error "lattice: element values must come in name value pairs"
    }
    set kind switched
    if {[dict exists $overrides kind]} {
        set kind [dict get $overrides kind]
        dict unset overrides kind
    }
    if {![dict exists $keys $kind]} {
        error "lattice: unknown lattice kind '$kind'"
    }
    if {$kind eq "ideal"} {
        set elements [dict create kind ideal cport 0.0]
    } else {
        set elements $design
    }
    set names [dict get $keys $kind]
    dict for {name value} $overrides {
        if {$name ni $names} {
            error "lattice: unknown element '$name' for a $kind lattice"
        }
        if {![string is double -strict $value]} {
            error "lattice: element $name has no number but '$value'"
        }
        dict set elements $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $elements $name]} {
            error "lattice: element $name is missing"
        }
        set value [dict get $elements $name]
        if {$name in {r0 l c cmim q_freq} && $value <= 0.0} {
            error "lattice: element $name must be positive"
        }
        if {$value < 0.0} {
            error "lattice: element $name must not be negative"
        }
    }
    return $elements
}

# Read element values from a case file of name value pairs
# Lines starting with # are comments.
proc lattice::read_case {path} {
    if {![file readable $path]} {
        error "lattice: no case file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pairs {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "lattice: case line '$line' is not one name and one value"
        }
        lappend pairs {*}$line
    }
    if {[llength $pairs] == 0} {
        error "lattice: case file $path holds no values"
    }
    return [elements $pairs]
}

# Arm capacitor, two switch positions in series
proc lattice::arm_capacitance {elements} {
    return [expr {([dict get $elements cmim] + [dict get $elements coff]) / 2.0}]
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

# Rows of f_mhz, both states' S21 dB and degrees and S11 dB, phase difference
proc lattice::sweep {elements {start_mhz 1000} {step_mhz 100} {stop_mhz 10000}} {
    set rows {}
    for {set mhz $start_mhz} {$mhz <= $stop_mhz} {incr mhz $step_mhz} {
        set row [list $mhz]
        set phases {}
        foreach state {0 1} {
            set result [sparameters $elements $state [expr {$mhz * 1.0e6}]]
            set s21 [dict get $result s21]
            lappend row [decibels $s21] [degrees $s21] [decibels [dict get $result s11]]
            lappend phases [degrees $s21]
        }
        set difference [expr {fmod([lindex $phases 1] - [lindex $phases 0], 360.0)}]
        if {$difference < 0} {
            set difference [expr {$difference + 360.0}]
        }
        lappend row $difference
        lappend rows $row
    }
    return $rows
}

# Worst Sdd11 of either state in a band, in dB
proc lattice::worst_match {elements {low_mhz 2000} {high_mhz 8000}} {
    set worst -1e9
    foreach row [sweep $elements $low_mhz 100 $high_mhz] {
        set worst [expr {max($worst, [lindex $row 3], [lindex $row 6])}]
    }
    return $worst
}

# The plan's sizing claim
# L 2.0 nH, arm capacitor 35 to 40 fF, Ron 5 ohm, coil Q 12, R0 160 ohm and
# up to 200 fF per port node should keep Sdd11 below -15 dB from 2 to 8 GHz.
# The paper's two-element arm is used, so the island capacitance is 0.
proc lattice::plan_check {} {
    set rows {}
    foreach arm {35e-15 37.5e-15 40e-15} {
        foreach port {0 60e-15 100e-15 150e-15 200e-15} {
            set elements [elements [list l 2.0e-9 ron 5.0 coil_q 12 \
                cmim [expr {2.0 * $arm}] coff 0 cport $port cisland 0]]
            lappend rows [list $arm $port [worst_match $elements]]
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc lattice::report {elements} {
    variable pi
    set l  [dict get $elements l]
    set r0 [dict get $elements r0]

    puts "1. Element values"
    dict for {name value} $elements {
        puts [format "   %-8s %-12s" $name $value]
    }
    puts [format "   C for L / C = R0^2 is %.2f fF" [expr {$l / ($r0 * $r0) * 1e15}]]
    if {[dict get $elements kind] eq "ideal"} {
        set c [dict get $elements c]
        puts [format "   R0 = sqrt(L / C) = %.2f ohm" [expr {sqrt($l / $c)}]]
    } else {
        # equation (2): the off arm acts as Ceff = C / (1 - omega^2 L C)
        set c    [arm_capacitance $elements]
        set half [expr {[dict get $elements cport] / 2.0}]
        puts [format "   arm capacitor C = (Cmim + Coff) / 2 = %.2f fF" [expr {$c * 1e15}]]
        puts [format "   %6s %12s %16s" f_ghz ceff_ff r0_equivalent]
        foreach ghz {2 5 8} {
            set omega [expr {2.0 * $pi * $ghz * 1e9}]
            set ceff  [expr {$c / (1.0 - $omega * $omega * $l * $c)}]
            puts [format "   %6d %12.2f %12.2f ohm" $ghz [expr {$ceff * 1e15}] \
                [expr {sqrt($l / ($ceff + $half))}]]
        }
        puts "   r0_equivalent = sqrt(L / (Ceff + Cport / 2)), with the island capacitance left out"
    }
    puts ""
    puts "2. Both states, 1 to 10 GHz"
    puts [format "   %6s  %9s %9s %9s  %9s %9s %9s  %9s" f_mhz \
        s21_db_s0 s21_deg_s0 s11_db_s0 s21_db_s1 s21_deg_s1 s11_db_s1 dphi_deg]
    foreach row [sweep $elements] {
        puts [format "   %6d  %9.3f %9.2f %9.2f  %9.3f %9.2f %9.2f  %9.4f" {*}$row]
    }
    puts ""
    puts "3. Plan check, Sdd11 below -15 dB from 2 to 8 GHz"
    puts [format "   %8s %10s %12s %s" arm_c_ff port_c_ff s11_max_db ""]
    foreach row [plan_check] {
        lassign $row arm port worst
        puts [format "   %8.1f %10.0f %12.2f %s" [expr {$arm * 1e15}] [expr {$port * 1e15}] \
            $worst [expr {$worst < -15.0 ? "holds" : "does not hold"}]]
    }
}

# Script use: tclsh lattice_equations.tcl ?-case path? ?name value ...?
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set arguments $argv
        set elements [lattice::elements {}]
        if {[lindex $arguments 0] eq "-case"} {
            set elements [lattice::read_case [lindex $arguments 1]]
            set arguments [lrange $arguments 2 end]
        }
        set elements [lattice::elements [concat $elements $arguments]]
        lattice::report $elements
    } message]} {
        puts stderr "lattice_equations: $message"
        exit 1
    }
}
