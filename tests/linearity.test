# ============================================================================
# linearity.test    Known answers for the linearity bench's script
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root meas linearity.tcl]

# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

# Cubic chain y = a1 x + a3 x^3 of the source's EMF x
# a3 is set from the 1 dB point asked for. The 1 dB amplitude is
# sqrt(0.145 |a1/a3|) and the intercept's sqrt(4/3 |a1/a3|), both as
# open-circuit differential peaks, so P = A^2 / 800 W.
set a1          1.4
set p1db_answer -12.75
proc cubic_a3 {p1db_dbm} {
    set amplitude_squared [expr {800.0 * 1e-3 * pow(10.0, $p1db_dbm / 10.0)}]
    return [expr {-0.145 * $::a1 / $amplitude_squared}]
}
proc answer_dbm {factor a3} {
    return [expr {10.0 * log10($factor * abs($::a1 / $a3) / 800.0 / 1e-3)}]
}

# Open-circuit differential peak of an available power
proc peak_of {dbm} {
    return [expr {sqrt(800.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Write one table of time, EMF and output
# sample is a command that gives the EMF at a time.
proc write_table {path stop sample a3 {rows_to -1}} {
    set channel [open $path w]
    puts $channel [format "%-20s %-20s %-20s" time emf output]
    set count [expr {int(round($stop / 4e-12))}]
    if {$rows_to >= 0} {
        set count $rows_to
    }
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * 4e-12}]
        set x [{*}$sample $time]
        set y [expr {$::a1 * $x + $a3 * $x * $x * $x}]
        puts $channel [format " %.12e  %.12e  %.12e" $time $x $y]
    }
    close $channel
}

# EMF of the staircase at a time
set staircase {-40 -20 -15 -13.5 -13 -12.5 -12 -11 -10}
proc stair_emf {time} {
    set step [expr {min(int($time / 2e-9), [llength $::staircase] - 1)}]
    set peak [peak_of [lindex $::staircase $step]]
    return [expr {$peak * sin(2.0 * acos(-1.0) * 5e9 * $time)}]
}

# EMF of the two tones at a time
proc two_tone_emf {dbm time} {
    set peak [peak_of $dbm]
    set omega [expr {2.0 * acos(-1.0)}]
    return [expr {$peak * (sin($omega * 5e9 * $time) + sin($omega * 5.1e9 * $time))}]
}

# One run's folder with its log and both tables
# The log prints the schedule as the deck does.
proc make_run {name args} {
    set options [dict merge [dict create \
        stair_a3   [cubic_a3 $::p1db_answer] \
        tone_a3    [cubic_a3 $::p1db_answer] \
        tone_dbm   -36 \
        step_count 9 \
        steps_to   -1 \
        tones      1] $args]
    set folder [makeDirectory linearity_$name]
    set channel [open [file join $folder run.log] w]
    foreach {key value} [list step_count [dict get $options step_count] step_s 2e-9 settle_s 1e-9 \
            two_tone_start_s 2e-9 two_tone_s 10e-9] {
        puts $channel [format "%s = %.12e" $key $value]
    }
    close $channel
    write_table [file join $folder linearity_steps.txt] 18e-9 stair_emf \
        [dict get $options stair_a3] [dict get $options steps_to]
    if {[dict get $options tones]} {
        write_table [file join $folder linearity_two_tone.txt] 12e-9 \
            [list two_tone_emf [dict get $options tone_dbm]] [dict get $options tone_a3]
    }
    return $folder
}

# Figures of a run's folder
proc run_figures {folder} {
    return [linearity::figures_of [measlib::read_log [file join $folder run.log]] $folder]
}

# Replace one line of a table
proc spoil_line {path index text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lreplace $lines $index $index $text]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

set clean [make_run clean]

test linearity-1.1 {1 dB compression point of a cubic chain} -body {
    set figures [run_figures $clean]
    set expected [answer_dbm 0.145 [cubic_a3 $p1db_answer]]
    expr {abs([dict get $figures p1db_dbm] - $expected) < 0.05}
} -result 1

test linearity-1.2 {third-order intercept of a cubic chain} -body {
    set figures [run_figures $clean]
    set expected [answer_dbm [expr {4.0 / 3.0}] [cubic_a3 $p1db_answer]]
    list [expr {abs([dict get $figures iip3_low_dbm] - $expected) < 0.05}] \
         [expr {abs([dict get $figures iip3_high_dbm] - $expected) < 0.05}]
} -result {1 1}

test linearity-1.3 {small-signal gain and source levels} -body {
    # The record is linear between its 4 ps points, which reads a 5 GHz
    # tone 0.011 dB low at its input and its output alike.
    set figures [run_figures $clean]
    set checks {}
    foreach {name expected} [list small_signal_db [expr {20.0 * log10($a1)}] two_tone_dbm -36.0 \
            level_dbm_s00 -40.0 level_dbm_s08 -10.0] {
        lappend checks [expr {abs([dict get $figures $name] - $expected) < 0.02}]
    }
    set checks
} -result {1 1 1 1}

test linearity-1.4 {amplitudes of whole periods from unequal steps} -body {
    # a 5 GHz sine of 0.3 V peak on random steps of 0.5 to 2 ps
    expr {srand(7)}
    set times {}
    set values {}
    set time 0.0
    while {$time < 2.2e-9} {
        lappend times $time
        lappend values [expr {0.3 * sin(2.0 * acos(-1.0) * 5e9 * $time + 0.4)}]
        set time [expr {$time + 0.5e-12 + 1.5e-12 * rand()}]
    }
    set amplitudes [linearity::amplitudes $times $values 0.5e-9 2.1e-9 {5e9 5.625e9}]
    list [expr {abs([lindex $amplitudes 0] - 0.3) < 1e-4}] [expr {[lindex $amplitudes 1] < 1e-4}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test linearity-2.1 {a garbled row in a window is refused} -body {
    set folder [make_run garbled]
    spoil_line [file join $folder linearity_steps.txt] 3000 " 1.2e-08  nan.0x  1.0"
    run_figures $folder
} -returnCodes error -match glob -result {*unparsed field*}

test linearity-2.2 {a row of two fields is refused} -body {
    set folder [make_run short_row]
    spoil_line [file join $folder linearity_two_tone.txt] 100 " 3.96e-10  0.001"
    run_figures $folder
} -returnCodes error -match glob -result {*row of 2 fields*}

test linearity-2.3 {a staircase cut short of its last window is refused} -body {
    set folder [make_run cut_short steps_to 4200]
    run_figures $folder
} -returnCodes error -match glob -result {*outside the record*}

test linearity-2.4 {a missing two-tone table is refused} -body {
    set folder [make_run no_tones tones 0]
    run_figures $folder
} -returnCodes error -match glob -result {*no table at*}

test linearity-2.5 {a wrong header is refused} -body {
    set folder [make_run header]
    spoil_line [file join $folder linearity_steps.txt] 0 "time output emf"
    run_figures $folder
} -returnCodes error -match glob -result {*has header*}

test linearity-2.6 {two tones less than 20 dB below compression are refused} -body {
    run_figures [make_run loud tone_dbm -24]
} -returnCodes error -match glob -result {*less than 20 dB below the compression point*}

test linearity-2.7 {a product under the numerical floor is refused} -body {
    run_figures [make_run linear_tones tone_a3 0.0]
} -returnCodes error -match glob -result {*numerical floor*}

test linearity-2.8 {a sweep that never compresses by 1 dB is refused} -body {
    run_figures [make_run mild stair_a3 [expr {[cubic_a3 $p1db_answer] / 30.0}]]
} -returnCodes error -match glob -result {*never compresses by 1 dB*}

test linearity-2.9 {a deck schedule other than the reader's is refused} -body {
    run_figures [make_run schedule step_count 11]
} -returnCodes error -match glob -result {*the deck prints step_count*}

test linearity-2.10 {a window of unwhole periods is refused} -body {
    set times {0.0 1e-9 2e-9}
    linearity::amplitudes $times {0.0 0.0 0.0} 0.0 1.05e-9 5e9
} -returnCodes error -match glob -result {*periods of*}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

test linearity-3.1 {the post script prints both row figures} -body {
    set output [exec [info nameofexecutable] [file join $root meas linearity.tcl] [file join $clean run.log]]
    list [regexp {(?n)^p1db_dbm = -?[0-9.]+} $output] [regexp {(?n)^iip3_dbm = -?[0-9.]+} $output]
} -result {1 1}

test linearity-3.2 {the post script exits non-zero on a missing table} -body {
    set folder [make_run post_missing tones 0]
    set status [catch {exec [info nameofexecutable] [file join $root meas linearity.tcl] [file join $folder run.log]} message]
    list $status [string match *linearity:* $message]
} -result {1 1}

cleanupTests
