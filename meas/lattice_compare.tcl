# ============================================================================
# lattice_compare.tcl    Lattice bench against the lattice equations
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measlib.tcl]
source [file join $here sparam.tcl]
source [file join $here lattice_equations.tcl]

namespace eval lattice_compare {
    # Typical values of the drawn lattice
    # Port capacitance per node is the stand-in neighbour (60 fF), the port
    # wire (5 fF) and two switch drains (34.3 fF each). The island holds the
    # switch source junction (35.7 fF), bottom plate, wire, coil oxide and
    # island rppd.
    variable typical [dict create \
        kind      switched  \
        r0        160.0     \
        l         1.8e-9    \
        coil_q    12.0      \
        q_freq    5.0e9     \
        ron       4.9       \
        cmim      20.0e-15  \
        coff      24.0e-15  \
        cport     133.6e-15 \
        cisland   53.7e-15]
}

# Signed difference of two phases, wrapped to -180 to 180
proc lattice_compare::phase_difference {found expected} {
    set difference [expr {fmod($found - $expected, 360.0)}]
    if {$difference > 180.0} {
        set difference [expr {$difference - 360.0}]
    } elseif {$difference <= -180.0} {
        set difference [expr {$difference + 360.0}]
    }
    return $difference
}

# Worst bench and model differences over the band
proc lattice_compare::figures {values} {
    variable typical
    set elements [lattice::elements $typical]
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
                lappend phase_differences [phase_difference \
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

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set values     [measlib::read_log [measlib::log_path $argv]]
        set bench      [sparam::figures $values]
        set comparison [lattice_compare::figures $values]
    } message]} {
        puts stderr "lattice_compare: $message"
        exit 1
    }
    dict for {name value} [dict merge $bench $comparison] {
        measlib::emit $name $value
    }
}
