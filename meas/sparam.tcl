# ============================================================================
# sparam.tcl    Phase, gain and match figures of both states
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval sparam {
    variable start_mhz 1000
    variable step_mhz  100
    variable stop_mhz  10000
    variable band      {2000 8000}
    variable wide      {1000 10000}
}

# Frequency grid of the deck
proc sparam::grid {} {
    variable start_mhz
    variable step_mhz
    variable stop_mhz
    return [measlib::grid $start_mhz $stop_mhz $step_mhz]
}

# Names the deck must print
proc sparam::expected {} {
    set names {phase_unit_deg}
    foreach state {0 1} {
        foreach mhz [sparam::grid] {
            foreach quantity {s21_db s21_deg s11_db} {
                lappend names ${quantity}_s${state}_f${mhz}
            }
        }
    }
    return $names
}

# Figures from the measures
proc sparam::figures {values} {
    variable band
    variable wide
    set measures [measlib::require $values [sparam::expected]]

    # degrees, not radians
    set unit [dict get $measures phase_unit_deg]
    if {abs($unit - 90.0) > 1e-3} {
        error "sparam: phase of j reads $unit, so phases are not in degrees"
    }

    set errors_band {}
    set errors_wide {}
    set gain_steps  {}
    set gains       {}
    set matches     {}
    foreach mhz [sparam::grid] {
        set gain_zero  [dict get $measures s21_db_s0_f$mhz]
        set gain_one   [dict get $measures s21_db_s1_f$mhz]
        set phase_zero [dict get $measures s21_deg_s0_f$mhz]
        set phase_one  [dict get $measures s21_deg_s1_f$mhz]
        set match_zero [dict get $measures s11_db_s0_f$mhz]
        set match_one  [dict get $measures s11_db_s1_f$mhz]

        # passive input reflection
        # An input reflection above 0 dB means a wrong reference or source
        # scale in the deck, or an input that oscillates.
        foreach match [list $match_zero $match_one] {
            if {$match > 0.0} {
                error "sparam: Sdd11 of $match dB at $mhz MHz is above 0 dB"
            }
        }

        set error [measlib::wrap_difference $phase_one $phase_zero]
        if {$mhz >= [lindex $wide 0] && $mhz <= [lindex $wide 1]} {
            lappend errors_wide $error
        }
        if {$mhz >= [lindex $band 0] && $mhz <= [lindex $band 1]} {
            lappend errors_band $error
            lappend gain_steps [expr {$gain_one - $gain_zero}]
            lappend gains $gain_zero $gain_one
            lappend matches $match_zero $match_one
        }
    }

    return [dict create \
        phase_err_deg      [measlib::worst_absolute $errors_band] \
        gain_diff_db       [measlib::worst_absolute $gain_steps] \
        s21_min_db         [tcl::mathfunc::min {*}$gains] \
        s11_max_db         [tcl::mathfunc::max {*}$matches] \
        phase_err_wide_deg [measlib::worst_absolute $errors_wide]]
}

# Signed phase error at one frequency
proc sparam::phase_error_at {values mhz} {
    set measures [measlib::require $values [list s21_deg_s0_f$mhz s21_deg_s1_f$mhz]]
    return [measlib::wrap_difference \
        [dict get $measures s21_deg_s1_f$mhz] [dict get $measures s21_deg_s0_f$mhz]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post sparam sparam::figures $argv
}
