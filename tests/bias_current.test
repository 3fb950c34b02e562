# ============================================================================
# bias_current.test    Known answers for the bias current reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root meas bias_current.tcl]

# Log text as ngspice's print writes it
proc log_values {text} {
    set path [file join [temporaryDirectory] bias_current_[pid].log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    try {
        return [measlib::read_log $path]
    } finally {
        file delete $path
    }
}
proc figures_of {text} {
    set figures [bias_current::figures [log_values $text]]
    return [list [format %.6f [dict get $figures bleed_ua]] [format %.6f [dict get $figures sink_ua]]]
}

set typical "bleed_current = 1.0047766790e-04\nsink_current = 8.3710232066e-05\n"

# ----------------------------------------------------------------------------
# Known values
# ----------------------------------------------------------------------------

test bias-current-1 {currents in A read as uA} -body {
    figures_of $typical
} -result {100.477668 83.710232}

test bias-current-2 {a doubled current reads doubled} -body {
    figures_of "bleed_current = 2.0095533580e-04\nsink_current = 1.6742046413e-04\n"
} -result {200.955336 167.420464}

test bias-current-3 {the two currents are not exchanged} -body {
    figures_of "bleed_current = 1.0e-04\nsink_current = 5.0e-05\n"
} -result {100.000000 50.000000}

test bias-current-4 {other lines of the log are passed over} -body {
    figures_of "Circuit: bias block bench\nDoing analysis at TEMP = 27.000000\n$typical"
} -result {100.477668 83.710232}

# ----------------------------------------------------------------------------
# Currents of the wrong sign
# ----------------------------------------------------------------------------

test bias-sign-1 {a bleed current of the wrong sign fails} -body {
    figures_of "bleed_current = -1.0047766790e-04\nsink_current = 8.3710232066e-05\n"
} -returnCodes error -match glob -result {*bleed_current*not a positive current*}

test bias-sign-2 {a sink current of the wrong sign fails} -body {
    figures_of "bleed_current = 1.0047766790e-04\nsink_current = -8.3710232066e-05\n"
} -returnCodes error -match glob -result {*sink_current*not a positive current*}

test bias-sign-3 {a dead mirror fails} -body {
    figures_of "bleed_current = 0.0\nsink_current = 8.3710232066e-05\n"
} -returnCodes error -match glob -result {*not a positive current*}

# ----------------------------------------------------------------------------
# Missing, repeated and garbled measures
# ----------------------------------------------------------------------------

test bias-missing-1 {a missing sink current fails} -body {
    figures_of "bleed_current = 1.0047766790e-04\n"
} -returnCodes error -match glob -result {*missing measure sink_current*}

test bias-missing-2 {an empty log fails} -body {
    figures_of ""
} -returnCodes error -match glob -result {*missing measure bleed_current*}

test bias-missing-3 {a log that is not there fails} -body {
    measlib::read_log [file join [temporaryDirectory] no_such_run.log]
} -returnCodes error -match glob -result {*no log*}

test bias-repeated-1 {a current printed twice fails} -body {
    figures_of "$typical bleed_current = 1.1e-04\n"
} -returnCodes error -match glob -result {*printed 2 times*}

test bias-garbled-1 {a garbled value fails} -body {
    figures_of "bleed_current = 1.00477x-04\nsink_current = 8.3710232066e-05\n"
} -returnCodes error -match glob -result {*unparsed value*}

test bias-garbled-2 {a value ngspice could not compute fails} -body {
    figures_of "bleed_current = nan\nsink_current = 8.3710232066e-05\n"
} -returnCodes error -match glob -result {*unparsed value*}

test bias-garbled-3 {a failed measure line stops the read} -body {
    figures_of "$typical Error: measure bleed_current failed\n"
} -returnCodes error -match glob -result {*failed measure*}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

test bias-post-1 {the post script prints both figures} -body {
    set path [file join [temporaryDirectory] run.log]
    set channel [open $path w]
    puts -nonewline $channel $typical
    close $channel
    set output [exec [info nameofexecutable] [file join $root meas bias_current.tcl] $path]
    file delete $path
    set output
} -result "bleed_ua = 100.477668\nsink_ua = 83.7102321"

test bias-post-2 {the post script fails on a missing log} -body {
    exec [info nameofexecutable] [file join $root meas bias_current.tcl] \
        [file join [temporaryDirectory] no_such_run.log]
} -returnCodes error -match glob -result {*no log*}

cleanupTests
