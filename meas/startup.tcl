# ============================================================================
# startup.tcl    Start-up and supply-step figures of the bias loops
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval startup {
    variable nodes      {vbp vcas vbs drp drn src}
    variable ramp_count 50
    variable ramp_ns    100.0
    variable step_count 100
    variable step_ns    2.0
    variable band_pct   2.0
    variable quiet_ns   10.0
    variable floor_mv   5.0
}

# Names the deck must print
proc startup::expected {} {
    variable nodes
    variable ramp_count
    variable step_count
    set names {}
    foreach node $nodes {
        lappend names start_op_$node
        for {set sample 0} {$sample < $ramp_count + $step_count} {incr sample} {
            lappend names start_${node}_t$sample
        }
    }
    return $names
}

# Figures from the measures
# Settling is the time of the first ramp sample (100 ns, 200 ns, ...) from
# which every node stays within 2% of its value just before the step.
# Overshoot is taken from 10 ns after the supply step, against the node's own
# change or 5 mV, whichever is larger, so that the edge's capacitive
# feedthrough is not counted as ringing.
proc startup::figures {values} {
    variable nodes
    variable ramp_count
    variable ramp_ns
    variable step_count
    variable step_ns
    variable band_pct
    variable quiet_ns
    variable floor_mv
    set measures [measlib::require $values [startup::expected]]

    set settle_sample 0
    set errors    {}
    set overshoot {}
    foreach node $nodes {
        set before [dict get $measures start_${node}_t[expr {$ramp_count - 1}]]
        set point  [dict get $measures start_op_$node]
        if {$point == 0.0} {
            error "startup: operating point of $node is 0 V"
        }
        lappend errors [expr {100.0 * abs($before - $point) / abs($point)}]

        # last ramp sample outside the band
        for {set sample 0} {$sample < $ramp_count} {incr sample} {
            set value [dict get $measures start_${node}_t$sample]
            if {abs($value - $before) > $band_pct / 100.0 * abs($before)} {
                set settle_sample [expr {max($settle_sample, $sample + 1)}]
            }
        }

        # overshoot after the step
        set final  [dict get $measures start_${node}_t[expr {$ramp_count + $step_count - 1}]]
        set change [expr {$final - $before}]
        set scale  [expr {max(abs($change), $floor_mv / 1000.0)}]
        set sense  [expr {$change >= 0 ? 1.0 : -1.0}]
        set worst 0.0
        for {set sample 0} {$sample < $step_count} {incr sample} {
            if {$sample * $step_ns < $quiet_ns} {
                continue
            }
            set value [dict get $measures start_${node}_t[expr {$ramp_count + $sample}]]
            set worst [expr {max($worst, $sense * ($value - $final) / $scale * 100.0)}]
        }
        lappend overshoot $worst
    }

    return [dict create \
        startup_settle_us   [expr {($settle_sample + 1) * $ramp_ns / 1000.0}] \
        startup_error_pct   [tcl::mathfunc::max {*}$errors] \
        step_overshoot_pct  [tcl::mathfunc::max {*}$overshoot]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post startup startup::figures $argv
}
