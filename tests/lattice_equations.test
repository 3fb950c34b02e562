# ============================================================================
# lattice_equations.test    Known answers of the lattice equations
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas lattice_equations.tcl]

proc case_file {name} {
    return [file join $::here cases $name]
}

# Phase difference less 180 and gains over the grid
proc worst_phase_error {elements} {
    set worst 0.0
    foreach row [lattice::sweep $elements] {
        set worst [expr {max($worst, abs([lindex $row end] - 180.0))}]
    }
    return $worst
}

proc worst_gain {elements} {
    set worst 0.0
    foreach row [lattice::sweep $elements] {
        set worst [expr {max($worst, abs([lindex $row 1]), abs([lindex $row 4]))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Ideal lattice
# ----------------------------------------------------------------------------

test ideal-phase {ideal lattice flips by 180 degrees at every frequency} -body {
    expr {[worst_phase_error [lattice::read_case [case_file ideal_lattice.case]]] < 1e-9}
} -result 1

test ideal-gain {ideal lattice is all-pass in both states} -body {
    expr {[worst_gain [lattice::read_case [case_file ideal_lattice.case]]] < 1e-9}
} -result 1

test ideal-match {L / C = R0^2 leaves no reflection} -body {
    expr {[lattice::worst_match [lattice::read_case [case_file ideal_lattice.case]] 1000 10000] < -200.0}
} -result 1

test ideal-image {image impedance of 2 nH and 78.125 fF is 160 ohm} -body {
    lassign [lattice::ideal_arms 2e-9 78.125e-15 [expr {2 * $lattice::pi * 3.7e9}]] series cross
    lassign [lattice::image_impedance $series $cross] re im
    expr {abs($re - 160.0) < 1e-9 && abs($im) < 1e-9}
} -result 1

test ideal-closed-form {full model equals (R0 - Za) / (R0 + Za)} -body {
    set elements [lattice::read_case [case_file ideal_lattice.case]]
    set worst 0.0
    foreach frequency {1.3e9 4.1e9 9.7e9} {
        set omega [expr {2 * $lattice::pi * $frequency}]
        lassign [lattice::ideal_arms 2e-9 78.125e-15 $omega] series cross
        foreach state {0 1} za [list $series $cross] {
            set expected [lattice::allpass_s21 $za 160.0]
            set found [dict get [lattice::sparameters $elements $state $frequency] s21]
            set worst [expr {max($worst, [lattice::magnitude [lattice::subtract $found $expected]])}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# At 5 GHz, omega L / R0 = 0.3926991 and the low-pass state reads
# -2 atan(0.3926991) = -42.879781 degrees. Twice the L would read -76.3.
test known-phase {ideal low-pass state at 5 GHz} -body {
    set elements [lattice::read_case [case_file ideal_lattice.case]]
    set phase [lattice::degrees [dict get [lattice::sparameters $elements 0 5e9] s21]]
    expr {abs($phase - (-42.879781)) < 1e-5}
} -result 1

# With L / C = 4 R0^2 at omega L = 2 R0, Za = j320 and Zb = -j320 ohm, so
# Sdd11 = (ZaZb - R0^2) / ((R0 + Za)(R0 + Zb)) = 76800 / 128000 = 0.6 and
# Sdd21 = R0 (Zb - Za) / 128000 = -j0.8.
test known-mismatch {lossless lattice off the all-pass condition} -body {
    set elements  [lattice::read_case [case_file mismatched_lattice.case]]
    set frequency [expr {320.0 / (2 * $lattice::pi * 2e-9)}]
    set result [lattice::sparameters $elements 0 $frequency]
    lassign [dict get $result s11] s11_re s11_im
    lassign [dict get $result s21] s21_re s21_im
    list [format %.9f $s11_re] [format %.9f $s11_im] [format %.9f $s21_re] [format %.9f $s21_im]
} -result {0.600000000 0.000000000 0.000000000 -0.800000000}

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

test port-breaks-magnitude {150 fF per port node moves the gain} -body {
    expr {[worst_gain [lattice::read_case [case_file port_capacitance.case]]] > 0.1}
} -result 1

test port-keeps-phase {150 fF per port node keeps the 180 degrees} -body {
    expr {[worst_phase_error [lattice::read_case [case_file port_capacitance.case]]] < 1e-9}
} -result 1

test swapped-state {swapping the states flips the sign of Sdd21} -body {
    set elements [lattice::elements {}]
    set worst 0.0
    foreach frequency {1e9 2.5e9 6e9 10e9} {
        set zero [dict get [lattice::sparameters $elements 0 $frequency] s21]
        set one  [dict get [lattice::sparameters $elements 1 $frequency] s21]
        set worst [expr {max($worst, [lattice::magnitude [lattice::add $zero $one]])}]
    }
    expr {$worst < 1e-12}
} -result 1

test lossy-arms {Ron and coil loss cost gain in both states alike} -body {
    set elements [lattice::elements {}]
    set zero [lattice::decibels [dict get [lattice::sparameters $elements 0 5e9] s21]]
    set one  [lattice::decibels [dict get [lattice::sparameters $elements 1 5e9] s21]]
    expr {$zero < -0.3 && abs($zero - $one) < 1e-9}
} -result 1

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test garbled-case {a value with a unit suffix fails} -body {
    lattice::read_case [case_file garbled.case]
} -returnCodes error -match glob -result {*element l has no number*}

test missing-case {a missing case file fails} -body {
    lattice::read_case [case_file no_such.case]
} -returnCodes error -match glob -result {*no case file*}

test missing-element {an ideal lattice without its capacitor fails} -body {
    lattice::elements {kind ideal r0 160 l 2e-9}
} -returnCodes error -match glob -result {*element c is missing*}

test unknown-element {an unknown element name fails} -body {
    lattice::elements {kind ideal r0 160 l 2e-9 c 78e-15 inductance 2e-9}
} -returnCodes error -match glob -result {*unknown element*}

cleanupTests
