# ============================================================================
# model.test    Known answers of the model and its bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model_bench.tcl]

set work [file join $root build tests model]
file mkdir $work

proc case_file {name} {
    return [file join $::here cases $name]
}

# Worst figures of a sweep over a band
proc sweep_worst {sweep low high} {
    set phase 0.0
    set gain  0.0
    set match -1e9
    for {set mhz $low} {$mhz <= $high} {incr mhz 100} {
        set zero [dict get $sweep "0 $mhz"]
        set one  [dict get $sweep "1 $mhz"]
        set difference [measlib::wrap_difference \
            [lattice::degrees [lindex $one 0]] [lattice::degrees [lindex $zero 0]]]
        set phase [expr {max($phase, abs($difference))}]
        foreach state [list $zero $one] {
            set gain  [expr {max($gain, abs([lattice::decibels [lindex $state 0]]))}]
            set match [expr {max($match, [lattice::decibels [lindex $state 1]])}]
        }
    }
    return [list $phase $gain $match]
}

# Model run on a parameter file, its exit status and output
proc model_output {parameters} {
    set binary [file join $::work model_sweep.vvp]
    exec iverilog -g2012 -o $binary \
        [file join $::root model narvik_model.sv] [file join $::root tb model_sweep.sv]
    set status [catch {exec vvp -n $binary +narvik_params=$parameters 2>@1} output]
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Ideal lattice between its terminations
# ----------------------------------------------------------------------------

test ideal-phase {ideal lattice in the model flips by exactly 180 degrees} -body {
    set sweep [model_bench::run_model $root $work [case_file model_ideal.params]]
    expr {[lindex [sweep_worst $sweep 1000 10000] 0] < 1e-9}
} -result 1

test ideal-allpass {ideal lattice in the model is all-pass and matched} -body {
    set sweep [model_bench::run_model $root $work [case_file model_ideal.params]]
    lassign [sweep_worst $sweep 1000 10000] phase gain match
    expr {$gain < 1e-9 && $match < -200.0}
} -result 1

test ideal-phase-value {all-pass phase is -2 atan(omega L / R0) at 5 GHz} -body {
    set sweep [model_bench::run_model $root $work [case_file model_ideal.params]]
    set phase [lattice::degrees [lindex [dict get $sweep "0 5000"] 0]]
    set expected [expr {-2.0 * atan(2.0 * acos(-1.0) * 5e9 * 1.8e-9 / 100.0) * 180.0 / acos(-1.0)}]
    expr {abs($phase - $expected) < 1e-9}
} -result 1

# ----------------------------------------------------------------------------
# Switched lattice against the lattice equations
# ----------------------------------------------------------------------------

# The design values of meas/lattice_equations.tcl in the model's form. The
# equations fold the coil's oxide into the island, so the model's island is
# the equations' less the oxide that the model adds itself.
proc equation_parameters {path} {
    set design $lattice::design
    dict with design {}
    set oxide [expr {$l * 5.0e-6}]
    set lines [list "kind switched" "latency_ns 1.0" "wake_ns 10.0" \
        "source_ohm [expr {$r0 / 2.0}]" "load_ohm [expr {$r0 / 2.0}]" \
        "pad_farad 0" "lna 0" "buffer 0"]
    foreach arm {s1 s2 x1 x2} series {1 1 0 0} {
        lappend lines "coil $arm $l"
        foreach end {0 1} {
            foreach state {0 1} {
                set on [expr {$series ? $state == 0 : $state == 1}]
                if {$on} {
                    lappend lines "switch $arm $end $state [expr {1.0 / $ron}] 0"
                } else {
                    lappend lines "switch $arm $end $state 0 [expr {$cmim + $coff}]"
                }
                lappend lines "island $arm $end $state 0 [expr {$cisland - $oxide}]"
            }
        }
    }
    foreach port {ap an bp bn} {
        foreach state {0 1} {
            lappend lines "port $port $state 0 $cport"
        }
    }
    model_parameters::write $path {"lattice equation design values"} $lines
    return $path
}

test switched-equations {model's switched lattice equals the lattice equations} -body {
    set parameters [equation_parameters [file join $work equations.params]]
    set sweep [model_bench::run_model $root $work $parameters]
    set elements [lattice::elements {}]
    set worst 0.0
    foreach mhz {1000 2000 3500 5000 6500 8000 10000} {
        foreach state {0 1} {
            set expected [dict get [lattice::sparameters $elements $state [expr {$mhz * 1e6}]] s21]
            set model [lindex [dict get $sweep "$state $mhz"] 0]
            set worst [expr {max($worst, [lattice::magnitude [lattice::subtract $model $expected]])}]
        }
    }
    expr {$worst < 1e-6}
} -result 1

# ----------------------------------------------------------------------------
# Parameter files that the model must refuse
# ----------------------------------------------------------------------------

test refuse-unknown-key {model stops on a key it does not know} -body {
    lassign [model_output [case_file model_unknown_key.params]] status output
    list $status [regexp {unknown key} $output]
} -result {1 1}

test refuse-incomplete {model stops on a switched file without its arms} -body {
    lassign [model_output [case_file model_no_arms.params]] status output
    list $status [regexp {lacks a coil} $output]
} -result {1 1}

test refuse-missing-file {model stops on a parameter file that is not there} -body {
    lassign [model_output [file join $work no_such.params]] status output
    list $status [regexp {cannot open} $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Coil fit
# ----------------------------------------------------------------------------

# Arm transfers made by the model's own arm equations from known values
proc synthetic_transfers {elements henry extra} {
    set points [dict create]
    foreach arm {s1 s2 x1 x2} {
        foreach state {0 1} {
            set list {}
            for {set mhz 1000} {$mhz <= 10000} {incr mhz 250} {
                set omega [expr {2.0 * acos(-1.0) * $mhz * 1e6}]
                set matrix [model_parameters::arm_matrix $elements $arm $state $henry $extra $omega]
                lappend list [list [expr {$mhz * 1e6}] \
                    [lattice::divide [lattice::complex 1.0] [lindex $matrix 1]]]
            }
            dict set points "$arm $state" $list
        }
    }
    return $points
}

proc synthetic_elements {} {
    set elements [dict create]
    foreach arm {s1 s2 x1 x2} series {1 1 0 0} {
        foreach end {0 1} {
            foreach state {0 1} {
                set on [expr {$series ? $state == 0 : $state == 1}]
                if {$on} {
                    dict set elements "switch $arm $end $state" {0.2 20e-15}
                } else {
                    dict set elements "switch $arm $end $state" {1e-5 74e-15}
                }
                dict set elements "island $arm $end $state" {5e-5 45e-15}
            }
        }
    }
    return $elements
}

test fit-known {coil fit finds the inductance and extra capacitance it was given} -body {
    set elements [synthetic_elements]
    set points [synthetic_transfers $elements 2.3e-9 7e-15]
    set fit [model_parameters::fit_arm $elements $points x1]
    list [expr {abs([dict get $fit henry] - 2.3e-9) < 1e-15}] \
         [expr {abs([dict get $fit extra] - 7e-15) < 1e-19}] \
         [expr {[dict get $fit misfit] < 1e-9}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------

# A 5 GHz tone whose amplitude runs linearly through zero 1.2 ns after a
# STATE edge at 2 ns, and back 1.3 ns after an edge at 8 ns
proc latency_case {path} {
    set channel [open $path w]
    puts $channel " time output state_pin"
    set omega [expr {2.0 * acos(-1.0) * 5e9}]
    for {set step 0} {$step <= 14000} {incr step} {
        set t [expr {$step * 1e-12}]
        if {$t < 2.5e-9} {
            set amplitude 1.0
        } elseif {$t < 4.5e-9} {
            set amplitude [expr {1.0 - ($t - 2.5e-9) / 0.7e-9}]
            set amplitude [expr {max($amplitude, -1.0)}]
        } elseif {$t < 8.6e-9} {
            set amplitude -1.0
        } else {
            set amplitude [expr {min(-1.0 + ($t - 8.6e-9) / 0.7e-9, 1.0)}]
        }
        set pin [expr {($t > 2e-9 && $t < 8e-9) ? 1.2 : 0.0}]
        if {abs($t - 2e-9) < 0.5e-12 || abs($t - 8e-9) < 0.5e-12} {
            set pin 0.6000001
        }
        puts $channel [format "%.12e %.12e %.12e" $t [expr {$amplitude * sin($omega * $t + 0.3)}] $pin]
    }
    close $channel
    return $path
}

test latency-known {latency is the zero crossing of the output phasor after each edge} -body {
    lassign [model_parameters::latency [latency_case [file join $work latency.txt]] 5e9 1.2] rise fall
    list [expr {abs($rise - 1.2e-9) < 0.02e-9}] [expr {abs($fall - 1.3e-9) < 0.02e-9}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

test sweep-unparsed {sweep reader stops on a line it cannot read} -body {
    model_bench::read_sweep "model state 0 frequency 1000 s21 1 0 s11 0 0 gain_db 0 phase_deg 0\nsomething else\nmodel done"
} -returnCodes error -match glob -result {*unparsed line*}

test sweep-unfinished {sweep reader stops when the model did not finish} -body {
    model_bench::read_sweep "model state 0 frequency 1000 s21 1 0 s11 0 0 gain_db 0 phase_deg 0"
} -returnCodes error -match glob -result {*did not finish*}

# Sweep text with every active line, and the standby lines named
proc sweep_text {standby_states} {
    set lines {}
    foreach state {0 1} {
        for {set mhz 1000} {$mhz <= 10000} {incr mhz 100} {
            lappend lines "model state $state frequency $mhz s21 1 0 s11 0 0 gain_db 0 phase_deg 0"
        }
    }
    foreach state $standby_states {
        foreach mhz {2000 5000 8000} {
            lappend lines "model standby state $state frequency $mhz s21 0.01 0 gain_db -40"
        }
    }
    lappend lines "model latency_ns 2.0" "model wake_ns 410.0" "model done"
    return [join $lines \n]
}

test sweep-standby {sweep reader keeps the standby lines and the wake-up time} -body {
    set sweep [model_bench::read_sweep [sweep_text {0 1}]]
    list [dict get $sweep "standby 1 8000"] [dict get $sweep wake_ns]
} -result {{0.01 0} 410.0}

test sweep-no-standby {sweep reader stops when a standby state is missing} -body {
    model_bench::read_sweep [sweep_text {0}]
} -returnCodes error -match glob -result {*lacks standby state 1 at 2000 MHz*}

test standby-figures {standby agreement is the worst |Sdd21| difference in dB} -body {
    set sweep [model_bench::read_sweep [sweep_text {0 1}]]
    set chain [dict create]
    foreach state {0 1} {
        set rows {}
        foreach mhz {2000 5000 8000} {
            lappend rows [list [expr {$mhz * 1e6}] [list [expr {$state ? 0.0125 : 0.01}] 0.0]]
        }
        dict set chain $state $rows
    }
    format %.4f [dict get [model_bench::standby_figures $sweep $chain] standby_gain_err_db]
} -result 1.9382

test spice-number {SPICE numbers with suffixes} -body {
    list [model_parameters::spice_number 80f] [model_parameters::spice_number 50] \
         [model_parameters::spice_number 1.8n] [model_parameters::spice_number 2meg]
} -result {8e-14 50.0 1.8e-9 2000000.0}

test table-header {table reader stops on another header} -body {
    set path [file join $work wrong_header.txt]
    set channel [open $path w]
    puts $channel " frequency i(va) i(va)"
    puts $channel " 1e9 1 2"
    close $channel
    model_runs::read_table $path frequency {i(vb)}
} -returnCodes error -match glob -result {*has header*}

# ----------------------------------------------------------------------------
# Agreement table
# ----------------------------------------------------------------------------

source [file join $root model model_table.tcl]

# A run folder with the model bench's log at each corner; the tt log has a
# figure left out when asked.
proc model_run {folder {drop ""}} {
    set index 0
    foreach corner $model_table::corners {
        file mkdir [file join $folder spec model $corner]
        set channel [open [file join $folder spec model $corner command.log] w]
        foreach {name value} [list dphi_err_deg 1.5e-6 gain_err_db 0.0062 phase_err_deg 1.3e-4 \
                s21_min_db [expr {3.9 + $index}] latency_rise_ns 1.0478 latency_fall_ns 1.0388 \
                coil_x1_nh 1.8028] {
            if {$corner eq "tt" && $name eq $drop} {
                continue
            }
            puts $channel "$name = $value"
        }
        close $channel
        incr index
    }
    return $folder
}

proc table_target {path} {
    set channel [open $path w]
    puts $channel "before\n.. model-start\nstale line\n.. model-end\nafter"
    close $channel
    return $path
}

test model-table {agreement table holds each corner in order} -body {
    set run [model_run [file join $work run_full]]
    set target [table_target [file join $work table.rst]]
    model_table::main [list $run $target]
    set text [tables::read_file $target]
    list [regexp {\* - tt\n     - 1.5e-06\n     - 0.0062\n} $text] \
         [regexp {\* - fast_hot\n     - 1.5e-06\n     - 0.0062\n     - 0.00013\n     - 8.90\n} $text] \
         [regexp {stale line} $text] [regexp {before.*after} $text]
} -result {1 1 0 1}

test model-table-missing {agreement table stops on a figure missing at one corner} -body {
    set run [model_run [file join $work run_short] latency_fall_ns]
    model_table::main [list $run [table_target [file join $work table_short.rst]]]
} -returnCodes error -match glob -result {*missing measure latency_fall_ns*}

cleanupTests
