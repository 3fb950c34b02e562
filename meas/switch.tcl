# ============================================================================
# switch.tcl    Flip, settling and idle power from the transient
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval switch {
    variable first_ns  1.0
    variable step_ns   0.5
    variable width_ns  1.0
    variable count     67
    variable settle_ns 5.0
}

# Names the deck must print
proc switch::expected {} {
    variable count
    set names {state_rise_s state_fall_s supply_power_w}
    for {set window 0} {$window < $count} {incr window} {
        lappend names tone_i_w$window tone_q_w$window
    }
    return $names
}

# Output phase of one window, in degrees
proc switch::phase {measures window} {
    set in_phase   [dict get $measures tone_i_w$window]
    set quadrature [dict get $measures tone_q_w$window]
    if {$in_phase == 0.0 && $quadrature == 0.0} {
        error "switch: no tone in window $window"
    }
    return [expr {atan2(-$quadrature, $in_phase) * 180.0 / acos(-1.0)}]
}

# Last window that ends by a time
proc switch::last_window_before {end_ns} {
    variable first_ns
    variable step_ns
    variable width_ns
    variable count
    set found -1
    for {set window 0} {$window < $count} {incr window} {
        if {$first_ns + $step_ns * $window + $width_ns <= $end_ns + 1e-6} {
            set found $window
        }
    }
    if {$found < 0} {
        error "switch: no window ends by $end_ns ns"
    }
    return $found
}

# Windows that start after a time and end by another
proc switch::windows_between {start_ns end_ns} {
    variable first_ns
    variable step_ns
    variable width_ns
    variable count
    set windows {}
    for {set window 0} {$window < $count} {incr window} {
        set start [expr {$first_ns + $step_ns * $window}]
        if {$start >= $start_ns - 1e-6 && $start + $width_ns <= $end_ns + 1e-6} {
            lappend windows $window
        }
    }
    if {[llength $windows] == 0} {
        error "switch: no window from $start_ns to $end_ns ns"
    }
    return $windows
}

# Figures from the measures
proc switch::figures {values} {
    variable first_ns
    variable step_ns
    variable width_ns
    variable count
    variable settle_ns
    set measures [measlib::require $values [switch::expected]]

    set rise_ns [expr {[dict get $measures state_rise_s] * 1e9}]
    set fall_ns [expr {[dict get $measures state_fall_s] * 1e9}]
    set end_ns  [expr {$first_ns + $step_ns * ($count - 1) + $width_ns}]
    if {!($first_ns < $rise_ns && $rise_ns + $settle_ns < $fall_ns && $fall_ns + $settle_ns < $end_ns)} {
        error "switch: edges at $rise_ns and $fall_ns ns do not fit the windows"
    }

    # settled phase of each state
    set before_rise [switch::phase $measures [switch::last_window_before $rise_ns]]
    set before_fall [switch::phase $measures [switch::last_window_before $fall_ns]]
    set at_end      [switch::phase $measures [switch::last_window_before $end_ns]]

    # flip across each edge
    set flip_rise [expr {[measlib::wrap_difference $before_fall $before_rise] + 180.0}]
    set flip_fall [expr {[measlib::wrap_difference $at_end $before_fall] + 180.0}]
    if {abs($flip_rise - 180.0) >= abs($flip_fall - 180.0)} {
        set flip $flip_rise
    } else {
        set flip $flip_fall
    }

    # settling after each edge
    set distances {}
    foreach {edge_ns final_ns final_phase} [list $rise_ns $fall_ns $before_fall $fall_ns $end_ns $at_end] {
        foreach window [switch::windows_between [expr {$edge_ns + $settle_ns}] $final_ns] {
            lappend distances [measlib::phase_distance [switch::phase $measures $window] $final_phase]
        }
    }

    # idle power
    set power [dict get $measures supply_power_w]
    if {$power <= 0} {
        error "switch: idle supply power of $power W is not drawn from the supply"
    }

    return [dict create \
        flip_deg        $flip \
        flip_rise_deg   $flip_rise \
        flip_fall_deg   $flip_fall \
        settle_err_deg  [measlib::worst_absolute $distances] \
        power_mw        [expr {$power * 1e3}]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post switch switch::figures $argv
}
