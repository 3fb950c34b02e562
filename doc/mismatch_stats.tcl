# ============================================================================
# mismatch_stats.tcl    Mismatch statistics of the phase and gain rows
# ============================================================================

# Reads the values.csv of a `signoff sim` mismatch run and writes the mean,
# sigma and worst of each mismatch row into a reStructuredText table. Every
# row must hold exactly the number of samples asked for.

package require textutil::adjust
source [file join [file dirname [info script]] .. meas tables.tcl]

namespace eval mismatch {
    variable rows {
        phase_difference_mismatch {{phase difference less 180} deg}
        gain_difference_mismatch  {{gain difference}           dB}
    }
}

# Sample values of each row
proc mismatch::samples {path} {
    variable rows
    if {![file readable $path]} {
        error "mismatch: no values at $path"
    }
    set found [dict create]
    foreach record [tables::csv_records $path] {
        set row [dict get $record row]
        if {$row ni [dict keys $rows] || ![string match "* sample *" [dict get $record where]]} {
            continue
        }
        set value [dict get $record value]
        if {![string is double -strict $value]} {
            error "mismatch: unparsed value '$value' of $row"
        }
        dict lappend found $row $value
    }
    return $found
}

# Mean, sigma and worst of a list
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mismatch: $count samples give no sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        set worst [expr {max($worst, abs($value))}]
    }
    return [list $count $mean [expr {sqrt($squares / ($count - 1))}] $worst]
}

# Table of every row
proc mismatch::table {found expected run} {
    variable rows
    set lines {}
    lappend lines ".. Written by doc/mismatch_stats.tcl; do not edit."
    lappend lines ""
    lappend lines "narvik mismatch statistics"
    lappend lines "=========================="
    lappend lines ""
    set intro "The table below gives the mean, sigma and worst of each mismatch\
        figure over $expected fixed-seed samples, from $run."
    lappend lines [textutil::adjust::adjust $intro -length 76]
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - figure"
    lappend lines "     - samples"
    lappend lines "     - mean"
    lappend lines "     - sigma"
    lappend lines "     - mean + 3 sigma"
    lappend lines "     - worst"
    dict for {row words_unit} $rows {
        lassign $words_unit words unit
        if {![dict exists $found $row]} {
            error "mismatch: no samples of $row"
        }
        lassign [mismatch::statistics [dict get $found $row]] count mean sigma worst
        if {$count != $expected} {
            error "mismatch: $row has $count samples, not $expected"
        }
        lappend lines "   * - $words ($unit)"
        lappend lines "     - $count"
        lappend lines [format "     - %.4g" $mean]
        lappend lines [format "     - %.4g" $sigma]
        lappend lines [format "     - %.4g" [expr {$mean + 3.0 * $sigma}]]
        lappend lines [format "     - %.4g" $worst]
    }
    set note "The extracted core lists each switch finger as a device of its\
        own, each with its own mismatch draw, where the schematic has one\
        34-finger device with one draw. Thirty samples at tt gave 0.1465\
        degree of worst phase difference on the schematic core of the first\
        cut, and the extracted core gives a sixth to a quarter of that."
    lappend lines ""
    lappend lines [textutil::adjust::adjust $note -length 76]
    return [join $lines \n]
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv path expected output run
    if {$output eq "" || ![string is integer -strict $expected]} {
        puts stderr "usage: tclsh doc/mismatch_stats.tcl VALUES_CSV SAMPLES OUTPUT RUN"
        exit 2
    }
    if {[catch {mismatch::table [mismatch::samples $path] $expected $run} text]} {
        puts stderr $text
        exit 1
    }
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts $text
}
