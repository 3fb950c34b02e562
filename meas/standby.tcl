# ============================================================================
# standby.tcl    Standby current, isolation and wake-up of the chain
# ============================================================================

# Usage: tclsh meas/standby.tcl, as signoff's command bench, from the
# project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_CORNER set.
#
# It runs bench/standby.sp for the active operating point, the node
# wake-up and the isolation, then at the tone corner
# bench/standby_tone.sp twice, from the active point and from the node values
# one wake-up time after STANDBY fell. Any failed step exits non-zero.

source [file join [file dirname [info script]] measlib.tcl]
source [file join [file dirname [info script]] .. model model_runs.tcl]

namespace eval standby {
    # judged nodes, each a table column or a difference of two
    variable nodes {
        bias_vbp          {v(vdd) v(xnarvik.vbp)}
        bias_vcas         v(xnarvik.vcas)
        bias_vbs          v(xnarvik.vbs)
        bias_py           v(xnarvik.xbias.py)
        bias_tail         v(xnarvik.xbias.tail)
        bias_sw           v(xnarvik.xbias.sw)
        bias_ibias        v(ibias)
        lna_gatep         v(xnarvik.xlna.xcore.gatep)
        lna_gaten         v(xnarvik.xlna.xcore.gaten)
        lna_drainp        v(xnarvik.xlna.drainp)
        lna_drainn        v(xnarvik.xlna.drainn)
        lna_casp          v(xnarvik.xlna.xcore.casp)
        lna_casn          v(xnarvik.xlna.xcore.casn)
        buffer_gatep      v(xnarvik.xbuffer.xcore.gatep)
        buffer_gaten      v(xnarvik.xbuffer.xcore.gaten)
        buffer_sourcep    v(xnarvik.xbuffer.xcore.sourcep)
        buffer_sourcen    v(xnarvik.xbuffer.xcore.sourcen)
        buffer_sinkgatep  v(xnarvik.xbuffer.xcore.sinkgatep)
        buffer_sinkgaten  v(xnarvik.xbuffer.xcore.sinkgaten)
        buffer_vfollow    v(xnarvik.vfollow)
    }

    # 1% band, and the least active value that has one
    variable band      0.01
    variable floor_v   1e-3

    # A node must hold its band this long before the record ends.
    variable hold_ns   200.0

    # tone check
    variable tone_corner slow_cold
    variable tone_volts  10e-3
    variable window_s    2e-9
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Read a wrdata table with a header of vector names
proc standby::read_table {path columns} {
    return [measlib::read_columns $path $columns]
}

# Columns that the judged nodes need
proc standby::columns {} {
    variable nodes
    set columns {}
    foreach {name source} $nodes {
        foreach column $source {
            if {$column ni $columns} {
                lappend columns $column
            }
        }
    }
    return $columns
}

# Values of one judged node, row by row
proc standby::series {table source} {
    set first [dict get $table [string tolower [lindex $source 0]]]
    if {[llength $source] == 1} {
        return $first
    }
    set values {}
    foreach plus $first minus [dict get $table [string tolower [lindex $source 1]]] {
        lappend values [expr {$plus - $minus}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# Time after the edge from which a node stays within its band, in ns
# The time is that of the first sample of the last run inside the band, so
# a ringing node is judged on its last excursion.
proc standby::settle_time {name times values active edge_s} {
    variable band
    variable floor_v
    variable hold_ns
    if {abs($active) < $floor_v} {
        error "standby: node $name sits at [format %.3g $active] V when active, which has no 1% band"
    }
    set limit [expr {$band * abs($active)}]
    set settled {}
    set end_s {}
    foreach time $times value $values {
        if {$time < $edge_s} {
            continue
        }
        set end_s $time
        if {abs($value - $active) > $limit} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$end_s eq ""} {
        error "standby: the record of $name ends before the edge"
    }
    if {$settled eq ""} {
        error "standby: node $name is outside its 1% band at the record's end"
    }
    if {($end_s - $settled) * 1e9 < $hold_ns} {
        error "standby: node $name holds its 1% band only [format %.1f [expr {($end_s - $settled) * 1e9}]] ns before the record ends"
    }
    return [expr {($settled - $edge_s) * 1e9}]
}

# Wake-up of every judged node, as a dict of name to ns
proc standby::settle_times {nodes record active edge_s} {
    set times [dict get $record scale]
    set result [dict create]
    foreach {name source} $nodes {
        set reference [lindex [series $active $source] 0]
        dict set result $name [settle_time $name $times [series $record $source] $reference $edge_s]
    }
    return $result
}

# Value of one column at a time, linear between rows
proc standby::value_at {table column time} {
    set times  [dict get $table scale]
    set values [dict get $table [string tolower $column]]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "standby: time $time s lies outside the record"
    }
    for {set row 1} {$row < [llength $times]} {incr row} {
        set later [lindex $times $row]
        if {$later >= $time} {
            set earlier [lindex $times [expr {$row - 1}]]
            set low     [lindex $values [expr {$row - 1}]]
            set high    [lindex $values $row]
            if {$later == $earlier} {
                return $high
            }
            return [expr {$low + ($high - $low) * ($time - $earlier) / ($later - $earlier)}]
        }
    }
    return [lindex $values end]
}

# .ic cards for the judged nets at one time
# The supply is a source, so it takes no card.
proc standby::ic_lines {table time} {
    set lines {}
    foreach column [columns] {
        if {[string tolower $column] eq "v(vdd)"} {
            continue
        }
        lappend lines [format ".ic %s=%.9g" $column [value_at $table $column $time]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

# Gain in dB and phase in degrees from a window's integrals
# Over whole cycles an output M sin(wt + phi) gives M cos(phi) T/2 against
# the sine carrier and M sin(phi) T/2 against the cosine carrier.
proc standby::phasor {sine cosine volts window_s} {
    set magnitude [expr {2.0 * hypot($sine, $cosine) / $window_s}]
    if {$magnitude <= 0.0} {
        error "standby: no tone in the window"
    }
    set gain  [expr {20.0 * log10($magnitude / $volts)}]
    set phase [expr {atan2($cosine, $sine) * 180.0 / acos(-1.0)}]
    return [list $gain $phase]
}

# Gain and phase errors of the wake run against the reference run
proc standby::tone_errors {reference wake} {
    variable tone_volts
    variable window_s
    set active [phasor [dict get $reference tone_q] [dict get $reference tone_i] $tone_volts $window_s]
    set woken  [phasor [dict get $wake tone_q] [dict get $wake tone_i] $tone_volts $window_s]
    set gain   [expr {abs([lindex $woken 0] - [lindex $active 0])}]
    set phase  [expr {abs([measlib::phase_distance [lindex $woken 1] [lindex $active 1]])}]
    return [list $gain $phase]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc standby::main {} {
    global env
    variable nodes
    variable tone_corner
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "standby: $name is not set"
        }
    }
    set root    [pwd]
    set folder  $env(SIGNOFF_DIR)
    set header  $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set corner  $env(SIGNOFF_CORNER)
    set decks   [file join $root bench]

    # nodes and isolation
    set log [model_runs::run_deck [file join $decks standby.sp] $root $folder $header $netlist \
                 {active.txt nodes.txt}]
    set measures [measlib::require [measlib::read_log $log] \
                      {standby_fall_s isolation_s0_db isolation_s1_db}]
    set active [read_table [file join $folder active.txt] [columns]]
    set record [read_table [file join $folder nodes.txt] [columns]]

    measlib::emit standby_isolation_s0_db [dict get $measures isolation_s0_db]
    measlib::emit standby_isolation_s1_db [dict get $measures isolation_s1_db]
    measlib::emit standby_isolation_db \
        [expr {max([dict get $measures isolation_s0_db], [dict get $measures isolation_s1_db])}]

    # wake-up of each judged node
    set edge_s [dict get $measures standby_fall_s]
    set times  [settle_times $nodes $record $active $edge_s]
    set worst  0.0
    dict for {name time} $times {
        measlib::emit wake_${name}_ns $time
        set worst [expr {max($worst, $time)}]
    }
    measlib::emit wake_up_ns $worst
    if {$corner ne $tone_corner} {
        return
    }

    # tone from the active point and from the woken nodes
    set tone [file join $decks standby_tone.sp]
    set reference_log [model_runs::run_deck $tone $root $folder $header $netlist {} {} tone_active]
    set wake_log [model_runs::run_deck $tone $root $folder $header $netlist {} \
                      [ic_lines $record [expr {$edge_s + $worst * 1e-9}]] tone_wake]
    set reference [measlib::require [measlib::read_log $reference_log] {tone_i tone_q}]
    set wake      [measlib::require [measlib::read_log $wake_log] {tone_i tone_q}]
    lassign [tone_errors $reference $wake] gain phase
    measlib::emit wake_tone_gain_err_db $gain
    measlib::emit wake_tone_phase_err_deg $phase
}

if {[info exists argv0] && [file tail $argv0] eq "standby.tcl"} {
    if {[catch {standby::main} message]} {
        puts stderr $message
        exit 1
    }
}
