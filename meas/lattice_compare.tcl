# ============================================================================
# lattice_compare.tcl    Lattice bench against the lattice equations
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measlib.tcl]
source [file join $here sparam.tcl]
source [file join $here lattice_equations.tcl]

namespace eval lattice_compare {}

# Worst bench and model differences over the band
proc lattice_compare::figures {values} {
    # typical values of the drawn lattice, as the equation script carries them
    set elements [lattice::elements {}]
    set measures [measlib::require $values [sparam::expected]]
    lassign $sparam::band low high

    set gain_differences  {}
    set match_differences {}
    set phase_differences {}
    set model_gains       {}
    set model_matches     {}
    foreach mhz [sparam::grid] {
        if {$mhz < $low || $mhz > $high} {
            continue
        }
        foreach state {0 1} {
            set model [lattice::sparameters $elements $state [expr {$mhz * 1.0e6}]]
            set gain  [lattice::decibels [dict get $model s21]]
            set match [lattice::decibels [dict get $model s11]]
            lappend model_gains   $gain
            lappend model_matches $match
            lappend gain_differences \
                [expr {[dict get $measures s21_db_s${state}_f$mhz] - $gain}]
            lappend match_differences \
                [expr {[dict get $measures s11_db_s${state}_f$mhz] - $match}]
            if {$state == 0} {
                lappend phase_differences [measlib::phase_distance \
                    [dict get $measures s21_deg_s0_f$mhz] [lattice::degrees [dict get $model s21]]]
            }
        }
    }

    return [dict create \
        lattice_model_s21_min_db [tcl::mathfunc::min {*}$model_gains] \
        lattice_model_s11_max_db [tcl::mathfunc::max {*}$model_matches] \
        lattice_s21_diff_db      [measlib::worst_absolute $gain_differences] \
        lattice_s11_diff_db      [measlib::worst_absolute $match_differences] \
        lattice_phase_diff_deg   [measlib::worst_absolute $phase_differences]]
}

# Bench figures and comparison together
proc lattice_compare::all {values} {
    return [dict merge [sparam::figures $values] [lattice_compare::figures $values]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post lattice_compare lattice_compare::all $argv
}
