# ============================================================================
# antenna.test    Antenna report reader and block list
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root meas antenna.tcl]

# case text, edited and written to a scratch file
proc edited_case {name from to} {
    set text [tables::read_file [file join $::cases $name]]
    set text [string map [list $from $to] $text]
    set path [file join [temporaryDirectory] case_[pid]_[file tail $name]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test antenna-count-1 {two markers read as two} -body {
    antenna::violations [file join $cases antenna_marked.lyrdb] lna_core
} -result 2

test antenna-count-2 {an empty items section reads zero} -body {
    set text [tables::read_file [file join $cases antenna_marked.lyrdb]]
    regsub {<items>.*</items>} $text {<items>
 </items>} text
    set path [file join [temporaryDirectory] clean_[pid].lyrdb]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    try {
        antenna::violations $path lna_core
    } finally {
        file delete $path
    }
} -result 0

test antenna-deck-1 {a report of the main deck is refused} -body {
    set path [edited_case antenna_marked.lyrdb antenna.drc sg13g2_maximal.drc]
    try {
        antenna::violations $path lna_core
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*not a report of the antenna deck*}

test antenna-cell-1 {a report on another block is refused} -body {
    antenna::violations [file join $cases antenna_marked.lyrdb] buffer
} -returnCodes error -match glob -result {*not a report on buffer*}

test antenna-cut-1 {a report cut short fails} -body {
    set path [edited_case antenna_marked.lyrdb </report-database> ""]
    try {
        antenna::violations $path lna_core
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*cut short*}

test antenna-missing-1 {a missing report fails} -body {
    antenna::violations [file join $cases no_such.lyrdb] lna_core
} -returnCodes error -match glob -result {*missing*}

test antenna-gds-1 {a missing GDS fails before the deck runs} -body {
    antenna::check [file join $cases no_such.gds] lna_core [file join [temporaryDirectory] antenna_[pid]]
} -returnCodes error -match glob -result {*no GDS*}

test antenna-blocks-1 {every layout script is a block} -body {
    expr {"lattice_core" in [antenna::blocks $root]}
} -result 1

test antenna-blocks-2 {a tree with no layout scripts fails} -body {
    antenna::blocks [file join $cases]
} -returnCodes error -match glob -result {*no layout scripts*}

cleanupTests
