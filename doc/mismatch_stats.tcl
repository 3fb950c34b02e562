# ============================================================================
# mismatch_stats.tcl    Mismatch statistics of the phase and gain rows
# ============================================================================

# Reads the values.csv of a `signoff sim` mismatch run and writes the mean,
# sigma and worst of each mismatch row into reStructuredText tables between
# the statistics markers of the file given, keeping the rest of the file.
# Every row must hold exactly the number of samples asked for.

package require textutil::adjust
source [file join [file dirname [info script]] .. meas tables.tcl]

# Each row's worst is its largest magnitude, or its lowest value where the
# row holds a least figure, and its 3-sigma bound lies on the same side.
namespace eval mismatch {
    variable rows {
        phase_difference_mismatch {{phase difference less 180} deg largest}
        gain_difference_mismatch  {{gain difference}           dB  largest}
        chain_gain_mismatch       {{chain gain, lowest Sdd21}  dB  lowest}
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
proc mismatch::statistics {values {sense largest}} {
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
    set worst [expr {$sense eq "lowest" ? [lindex $values 0] : 0.0}]
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$sense eq "lowest"} {
            set worst [expr {min($worst, $value)}]
        } else {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    return [list $count $mean [expr {sqrt($squares / ($count - 1))}] $worst]
}

# Table of every row of one run
proc mismatch::run_table {found expected} {
    variable rows
    set lines {}
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - figure"
    lappend lines "     - samples"
    lappend lines "     - mean"
    lappend lines "     - sigma"
    lappend lines "     - 3-sigma bound"
    lappend lines "     - worst"
    dict for {row entry} $rows {
        lassign $entry words unit sense
        if {![dict exists $found $row]} {
            error "mismatch: no samples of $row"
        }
        lassign [mismatch::statistics [dict get $found $row] $sense] count mean sigma worst
        if {$count != $expected} {
            error "mismatch: $row has $count samples, not $expected"
        }
        set bound [expr {$sense eq "lowest" ? $mean - 3.0 * $sigma : $mean + 3.0 * $sigma}]
        lappend lines "   * - $words ($unit)"
        lappend lines "     - $count"
        lappend lines [format "     - %.4g" $mean]
        lappend lines [format "     - %.4g" $sigma]
        lappend lines [format "     - %.4g" $bound]
        lappend lines [format "     - %.4g" $worst]
    }
    return $lines
}

# Statistics part of the document, of one or more runs, each a pair of
# values file and run words
proc mismatch::table {runs expected} {
    set lines {}
    set first 1
    foreach {path run} $runs {
        set found [mismatch::samples $path]
        if {$first} {
            set intro "The table below gives the mean, sigma and worst of each\
                mismatch figure over $expected fixed-seed samples, from $run.\
                The worst is the largest magnitude of a difference and the\
                lowest chain gain, and the 3-sigma bound lies on the same side\
                of the mean."
        } else {
            set intro "The table below gives the same figures from $run."
        }
        if {!$first} {
            lappend lines ""
        }
        lappend lines [textutil::adjust::adjust $intro -length 76]
        lappend lines ""
        lappend lines {*}[mismatch::run_table $found $expected]
        set first 0
    }
    set note "An extracted block lists each finger of a multi-finger device as a\
        device of its own, with its own mismatch draw. The kit draws its\
        absolute length and width offsets once per device instance, not\
        scaled by area, so a schematic's multi-finger device takes one draw\
        for all its fingers and overstates the spread of a wide device."
    lappend lines ""
    lappend lines [textutil::adjust::adjust $note -length 76]
    return [join $lines \n]
}

# Write the statistics between their markers, keeping the rest of the file
proc mismatch::write {path text} {
    tables::replace_between $path ".. statistics begin: written by doc/mismatch_stats.tcl" \
        ".. statistics end" [list "" $text ""]
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set runs [lreplace $argv 1 2]
    lassign $argv path expected output
    if {$output eq "" || ![string is integer -strict $expected] || [llength $runs] % 2} {
        puts stderr "usage: tclsh doc/mismatch_stats.tcl VALUES_CSV SAMPLES OUTPUT RUN \[VALUES_CSV RUN ...\]"
        exit 2
    }
    if {[catch {mismatch::write $output [mismatch::table $runs $expected]} message]} {
        puts stderr $message
        exit 1
    }
    puts [tables::read_file $output]
}
