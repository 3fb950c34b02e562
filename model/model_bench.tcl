# ============================================================================
# model_bench.tcl    Model parameters, model run and agreement figures
# ============================================================================

# Usage: tclsh model/model_bench.tcl, as signoff's command bench, from the
# project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_CORNER and SIGNOFF_VDD set.
#
# At one corner it runs the blocks through the corner's header and the
# configured netlists, writes the model's parameters into the run folder,
# runs the model in Icarus, runs the whole chain on transistors at 2, 5 and
# 8 GHz, and prints the figures. Any failed step exits non-zero.

source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] .. meas measlib.tcl]
source [file join [file dirname [info script]] .. meas standby.tcl]

namespace eval model_bench {
    variable band_mhz   {2000 8000}
    variable check_mhz  {2000 5000 8000}
    variable tone_hz    5.0e9
}

# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

# Compile and run the model sweep, returning its lines
proc model_bench::run_model {root folder parameters} {
    set binary [file join $folder model_sweep.vvp]
    exec iverilog -g2012 -o $binary \
        [file join $root model narvik_model.sv] [file join $root tb model_sweep.sv] 2>@1
    set output [exec vvp -n $binary +narvik_params=$parameters 2>@1]
    return [read_sweep $output]
}

# Parse the sweep's lines into a dict "STATE MHZ" -> {sdd21 sdd11}
# Standby lines go under "standby STATE MHZ" -> sdd21, and the wake-up time
# under wake_ns. Every state and frequency must be there once, with the
# closing line.
proc model_bench::read_sweep {output} {
    set sweep [dict create]
    set latency {}
    set done 0
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp "^model state (\[01\]) frequency (\[0-9\]+) s21 ($number) ($number) s11 ($number) ($number) gain_db ($number) phase_deg ($number)\$" \
                $line -> state mhz s21_re s21_im s11_re s11_im gain phase]} {
            if {[dict exists $sweep "$state $mhz"]} {
                error "model_bench: the sweep printed state $state at $mhz MHz twice"
            }
            dict set sweep "$state $mhz" [list [list $s21_re $s21_im] [list $s11_re $s11_im]]
        } elseif {[regexp "^model standby state (\[01\]) frequency (\[0-9\]+) s21 ($number) ($number) gain_db ($number)\$" \
                $line -> state mhz s21_re s21_im gain]} {
            if {[dict exists $sweep "standby $state $mhz"]} {
                error "model_bench: the sweep printed standby state $state at $mhz MHz twice"
            }
            dict set sweep "standby $state $mhz" [list $s21_re $s21_im]
        } elseif {[regexp "^model wake_ns ($number)\$" $line -> wake]} {
            dict set sweep wake_ns $wake
        } elseif {[regexp "^model latency_ns ($number)\$" $line -> latency]} {
        } elseif {$line eq "model done"} {
            set done 1
        } elseif {[regexp {^VCD info|\$finish called} $line]} {
        } else {
            error "model_bench: unparsed line from the model: $line"
        }
    }
    if {!$done} {
        error "model_bench: the model sweep did not finish"
    }
    foreach state {0 1} {
        for {set mhz 1000} {$mhz <= 10000} {incr mhz 100} {
            if {![dict exists $sweep "$state $mhz"]} {
                error "model_bench: the sweep lacks state $state at $mhz MHz"
            }
        }
        foreach mhz {2000 5000 8000} {
            if {![dict exists $sweep "standby $state $mhz"]} {
                error "model_bench: the sweep lacks standby state $state at $mhz MHz"
            }
        }
    }
    if {![dict exists $sweep wake_ns]} {
        error "model_bench: the sweep printed no wake-up time"
    }
    return $sweep
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Agreement of the model with the transistor chain, and the model's own rows
proc model_bench::figures {sweep chain} {
    variable band_mhz
    variable check_mhz
    set figures [dict create]

    # transistor chain at the three frequencies
    set transistor [dict create]
    foreach state {0 1} {
        foreach row [dict get $chain $state] {
            lassign $row frequency sdd21 sdd11
            dict set transistor "$state [expr {round($frequency / 1e6)}]" $sdd21
        }
    }

    # gain and phase of each state at 2, 5 and 8 GHz
    set gain_error 0.0
    set phase_error 0.0
    foreach mhz $check_mhz {
        foreach state {0 1} {
            if {![dict exists $transistor "$state $mhz"]} {
                error "model_bench: the chain run lacks state $state at $mhz MHz"
            }
            set measured [dict get $transistor "$state $mhz"]
            set model    [lindex [dict get $sweep "$state $mhz"] 0]
            set error_db [expr {[lattice::decibels $model] - [lattice::decibels $measured]}]
            set error_deg [measlib::phase_distance [lattice::degrees $model] [lattice::degrees $measured]]
            dict set figures gain_err_s${state}_f${mhz}_db  $error_db
            dict set figures phase_err_s${state}_f${mhz}_deg $error_deg
            set gain_error  [expr {max($gain_error, abs($error_db))}]
            set phase_error [expr {max($phase_error, abs($error_deg))}]
        }
        set model_difference [measlib::wrap_difference \
            [lattice::degrees [lindex [dict get $sweep "1 $mhz"] 0]] \
            [lattice::degrees [lindex [dict get $sweep "0 $mhz"] 0]]]
        set chain_difference [measlib::wrap_difference \
            [lattice::degrees [dict get $transistor "1 $mhz"]] \
            [lattice::degrees [dict get $transistor "0 $mhz"]]]
        dict set figures dphi_err_f${mhz}_deg [expr {abs($model_difference - $chain_difference)}]
    }
    dict set figures dphi_err_deg  [dict get $figures dphi_err_f5000_deg]
    dict set figures gain_err_db   $gain_error
    dict set figures s21_phase_err_deg $phase_error

    # the model's own rows, 2 to 8 GHz
    lassign $band_mhz low high
    set own_phase 0.0
    set own_gain  1e9
    set own_step  0.0
    set own_match -1e9
    for {set mhz $low} {$mhz <= $high} {incr mhz 100} {
        set zero [dict get $sweep "0 $mhz"]
        set one  [dict get $sweep "1 $mhz"]
        set difference [measlib::wrap_difference [lattice::degrees [lindex $one 0]] [lattice::degrees [lindex $zero 0]]]
        set own_phase [expr {max($own_phase, abs($difference))}]
        set gain_zero [lattice::decibels [lindex $zero 0]]
        set gain_one  [lattice::decibels [lindex $one 0]]
        set own_gain  [expr {min($own_gain, $gain_zero, $gain_one)}]
        set own_step  [expr {max($own_step, abs($gain_one - $gain_zero))}]
        set own_match [expr {max($own_match, [lattice::decibels [lindex $zero 1]], [lattice::decibels [lindex $one 1]])}]
    }
    dict set figures phase_err_deg  $own_phase
    dict set figures s21_min_db     $own_gain
    dict set figures gain_diff_db   $own_step
    dict set figures s11_max_db     $own_match
    return $figures
}

# Standby |Sdd21| of the model against the transistor chain's, in dB
proc model_bench::standby_figures {sweep chain} {
    variable check_mhz
    set figures [dict create]
    set worst 0.0
    foreach state {0 1} {
        foreach row [dict get $chain $state] {
            lassign $row frequency sdd21
            set mhz [expr {round($frequency / 1e6)}]
            if {$mhz ni $check_mhz} {
                error "model_bench: the standby chain run has $mhz MHz, off the check grid"
            }
            set error_db [expr {[lattice::decibels [dict get $sweep "standby $state $mhz"]] - [lattice::decibels $sdd21]}]
            dict set figures standby_err_s${state}_f${mhz}_db $error_db
            dict set figures standby_s${state}_f${mhz}_db [lattice::decibels $sdd21]
            set worst [expr {max($worst, abs($error_db))}]
        }
    }
    if {[dict size $figures] != 4 * [llength $check_mhz]} {
        error "model_bench: the standby chain run lacks a state or a frequency"
    }
    dict set figures standby_gain_err_db $worst
    dict set figures wake_ns [dict get $sweep wake_ns]
    return $figures
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc model_bench::main {} {
    variable tone_hz
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "model_bench: $name is not set"
        }
    }
    set root    [pwd]
    set folder  $env(SIGNOFF_DIR)
    set header  $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set corner  $env(SIGNOFF_CORNER)
    set vdd     $env(SIGNOFF_VDD)
    set decks   [file join $root bench model]

    # block runs
    set terminals $model_parameters::terminals
    set tables {}
    foreach state {0 1} {
        foreach terminal $terminals {
            lappend tables core_s${state}_$terminal.txt
        }
    }
    model_runs::run_deck [file join $decks core.sp] $root $folder $header $netlist $tables
    set tables {}
    foreach state {0 1} {
        foreach port {ap an bp bn} {
            lappend tables lattice_s${state}_$port.txt
        }
    }
    model_runs::run_deck [file join $decks lattice.sp] $root $folder $header $netlist $tables
    foreach block {lna buffer} {
        set tables {}
        foreach port {inp inn outp outn} {
            lappend tables ${block}_$port.txt ${block}_standby_$port.txt
        }
        model_runs::run_deck [file join $decks $block.sp] $root $folder $header $netlist $tables
    }
    model_runs::run_deck [file join $decks latency.sp] $root $folder $header $netlist {latency.txt}
    model_runs::run_deck [file join $decks chain.sp] $root $folder $header $netlist \
        {chain_s0.txt chain_s1.txt chain_standby_s0.txt chain_standby_s1.txt}

    # wake-up time from the standby bench's node transient
    # The extra control block sets nodes_only, which skips the isolation runs.
    set log [model_runs::run_deck [file join $root bench standby.sp] $root $folder $header $netlist \
                 {active.txt nodes.txt} [list .control "set nodes_only" .endc]]
    set edge_s [dict get [measlib::require [measlib::read_log $log] {standby_fall_s}] standby_fall_s]
    set columns [standby::columns]
    set wake_ns 0.0
    dict for {name time} [standby::settle_times $standby::nodes \
            [standby::read_table [file join $folder nodes.txt] $columns] \
            [standby::read_table [file join $folder active.txt] $columns] $edge_s] {
        set wake_ns [expr {max($wake_ns, $time)}]
    }

    # core and lattice elements
    set elements [model_parameters::core_elements $folder]
    set lattice [dict create]
    foreach state {0 1} {
        dict set lattice $state [model_parameters::admittance $folder lattice_s$state {ap an bp bn}]
    }
    set transfers [model_parameters::arm_transfers $lattice]
    set fits [dict create]
    foreach arm {s1 s2 x1 x2} {
        dict set fits $arm [model_parameters::fit_arm $elements $transfers $arm]
    }
    set loads [model_parameters::port_loads $lattice $elements $fits]

    # two-port tables
    set lna    [model_parameters::admittance $folder lna    {inp inn outp outn}]
    set buffer [model_parameters::admittance $folder buffer {inp inn outp outn}]
    set lna_standby    [model_parameters::admittance $folder lna_standby    {inp inn outp outn}]
    set buffer_standby [model_parameters::admittance $folder buffer_standby {inp inn outp outn}]

    # latency and terminations
    set latencies [model_parameters::latency [file join $folder latency.txt] $tone_hz $vdd]
    set chain_deck [file join $decks chain.sp]
    set source_ohm [model_parameters::deck_value $chain_deck RSOURCEP]
    set load_ohm   [model_parameters::deck_value $chain_deck RLOADP]
    set pad_farad  [model_parameters::deck_value $chain_deck CPADINP]
    if {[model_parameters::deck_value $chain_deck CPADOUTP] != $pad_farad} {
        error "model_bench: the chain deck's input and output pads differ"
    }

    # parameter file
    set lines [list "kind switched" \
        [format "latency_ns %.9g" [expr {([lindex $latencies 0] + [lindex $latencies 1]) / 2.0 * 1e9}]] \
        [format "wake_ns %.9g" $wake_ns] \
        "source_ohm $source_ohm" "load_ohm $load_ohm" "pad_farad $pad_farad" "lna 1" "buffer 1"]
    foreach arm {s1 s2 x1 x2} {
        lappend lines [format "coil %s %.9g" $arm [dict get $fits $arm henry]]
    }
    foreach arm {s1 s2 x1 x2} {
        foreach end {0 1} {
            foreach state {0 1} {
                lassign [dict get $elements "switch $arm $end $state"] g c
                lappend lines [format "switch %s %d %d %.9g %.9g" $arm $end $state $g $c]
                lassign [dict get $elements "island $arm $end $state"] g c
                set c [expr {$c + [dict get $fits $arm extra]}]
                lappend lines [format "island %s %d %d %.9g %.9g" $arm $end $state $g $c]
            }
        }
    }
    foreach port {ap an bp bn} {
        foreach state {0 1} {
            lassign [dict get $loads "$port $state"] g c
            lappend lines [format "port %s %d %.9g %.9g" $port $state $g $c]
        }
    }
    set index 0
    foreach entry $lna {
        lappend lines [format "frequency %d %.9g" $index [lindex $entry 0]]
        incr index
    }
    foreach name {lna buffer lna_standby buffer_standby} \
            table [list $lna $buffer $lna_standby $buffer_standby] {
        set index 0
        foreach entry $table {
            set matrix [lindex $entry 1]
            set row 0
            foreach held {inp inn outp outn} {
                set column 0
                foreach driven {inp inn outp outn} {
                    lassign [dict get $matrix $held,$driven] re im
                    lappend lines [format "%s_y %d %d %d %.12g %.12g" $name $index $row $column $re $im]
                    incr column
                }
                incr row
            }
            incr index
        }
    }
    set parameters [file join $folder narvik_model.params]
    model_parameters::write $parameters [list \
        "narvik model parameters at corner $corner" \
        "Written by model/model_bench.tcl from the model bench's block runs in this folder." \
        "Coils and extra island capacitance are fitted to the lattice block, arm by arm." \
        "The wake-up time is the standby bench's, from its node transient in this folder."] $lines

    # model and agreement
    set sweep   [run_model $root $folder $parameters]
    set chain   [model_parameters::chain $folder]
    set figures [figures $sweep $chain]
    dict for {name value} [standby_figures $sweep [model_parameters::standby_chain $folder]] {
        dict set figures $name $value
    }

    # figures
    measlib::emit latency_rise_ns [expr {[lindex $latencies 0] * 1e9}]
    measlib::emit latency_fall_ns [expr {[lindex $latencies 1] * 1e9}]
    foreach arm {s1 s2 x1 x2} {
        measlib::emit coil_${arm}_nh          [expr {[dict get $fits $arm henry] * 1e9}]
        measlib::emit island_extra_${arm}_ff  [expr {[dict get $fits $arm extra] * 1e15}]
        measlib::emit arm_misfit_${arm}_pct   [expr {[dict get $fits $arm misfit] * 100.0}]
    }
    dict for {name value} $figures {
        measlib::emit $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
