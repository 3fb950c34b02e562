# ============================================================================
# mismatch.test    Known answers for the mismatch statistics
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root doc mismatch_stats.tcl]

# Case file with one line changed
proc edited_case {from to} {
    set channel [open [file join $::cases mismatch_values.csv] r]
    set text [read $channel]
    close $channel
    set path [file join [temporaryDirectory] mismatch_[pid].csv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test mismatch-statistics-1 {1, 3 and 2 give mean 2, sigma 1 and worst 3} -body {
    mismatch::statistics {1.0 3.0 2.0}
} -result {3 2.0 1.0 3.0}

test mismatch-statistics-2 {the worst is the same in both orders} -body {
    list [lindex [mismatch::statistics {0.5 0.1 0.3}] 3] \
         [lindex [mismatch::statistics {0.3 0.1 0.5}] 3]
} -result {0.5 0.5}

test mismatch-statistics-3 {the lowest of a least row in both orders} -body {
    list [mismatch::statistics {5.0 3.0 4.0} lowest] \
         [lindex [mismatch::statistics {3.0 4.0 5.0} lowest] 3]
} -result {{3 4.0 1.0 3.0} 3.0}

test mismatch-samples-1 {only sample lines of the three rows are read} -body {
    set found [mismatch::samples [file join $cases mismatch_values.csv]]
    list [dict get $found phase_difference_mismatch] [dict get $found gain_difference_mismatch] \
         [dict get $found chain_gain_mismatch]
} -result {{1.0 3.0 2.0} {0.5 0.1 0.3} {5.0 3.0 4.0}}

test mismatch-table-1 {the gain's bound lies below its mean} -body {
    set text [mismatch::table [list [file join $cases mismatch_values.csv] case] 3]
    list [regexp {chain gain, lowest Sdd21 \(dB\)\n     - 3\n     - 4\n     - 1\n     - 1\n     - 3\n} $text] \
         [regexp {phase difference less 180 \(deg\)\n     - 3\n     - 2\n     - 1\n     - 5\n     - 3\n} $text]
} -result {1 1}

test mismatch-table-2 {a second run gets a table of its own} -body {
    set path [file join $cases mismatch_values.csv]
    set text [mismatch::table [list $path first $path second] 3]
    list [regexp -all {list-table} $text] [regexp {same figures from second} $text]
} -result {2 1}

test mismatch-count-1 {a sample count other than the one asked for fails} -body {
    mismatch::table [list [file join $cases mismatch_values.csv] case] 30
} -returnCodes error -match glob -result {*3 samples, not 30*}

test mismatch-garbled-1 {a garbled value fails} -body {
    set path [edited_case "tt sample 2,0.1," "tt sample 2,0.1x,"]
    try {
        mismatch::samples $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unparsed value*}

test mismatch-missing-1 {a row with no samples fails} -body {
    set path [edited_case "gain_difference_mismatch" "gain_difference_other"]
    try {
        mismatch::table [list $path case] 3
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*no samples of gain_difference_mismatch*}

test mismatch-missing-file-1 {a missing values file fails} -body {
    mismatch::samples [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no values at*}

test mismatch-write-1 {the statistics go between their markers and the rest stays} -body {
    set path [file join [temporaryDirectory] mismatch_[pid].rst]
    set channel [open $path w]
    puts $channel "head\n.. statistics begin: written by doc/mismatch_stats.tcl\nold\n.. statistics end\ntail"
    close $channel
    mismatch::write $path [mismatch::table [list [file join $cases mismatch_values.csv] case] 3]
    set text [tables::read_file $path]
    file delete $path
    list [string match "head\n.. statistics begin*" $text] [string match "*\n.. statistics end\ntail\n" $text] \
        [string match "*old*" $text] [regexp -all {list-table} $text]
} -result {1 1 0 1}

test mismatch-write-2 {a file without markers fails} -body {
    set path [file join [temporaryDirectory] mismatch_[pid].rst]
    set channel [open $path w]
    puts $channel "head\ntail"
    close $channel
    try {
        mismatch::write $path text
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*has no markers*}

cleanupTests
