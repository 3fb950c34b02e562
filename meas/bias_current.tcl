# ============================================================================
# bias_current.tcl    Copied bleed and sink currents in uA
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval bias_current {
    variable names {bleed_current sink_current}
}

# Figures from the measures
# Both currents flow in the direction that a working bias sets, so a current
# of the wrong sign or of zero is a swapped or dead mirror and stops the
# script.
proc bias_current::figures {values} {
    variable names
    set measures [measlib::require $values $names]

    foreach name $names {
        if {[dict get $measures $name] <= 0.0} {
            error "bias_current: $name is [dict get $measures $name] A, not a positive current"
        }
    }

    return [dict create \
        bleed_ua [expr {1.0e6 * [dict get $measures bleed_current]}] \
        sink_ua  [expr {1.0e6 * [dict get $measures sink_current]}]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post bias_current bias_current::figures $argv
}
