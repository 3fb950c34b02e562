# ============================================================================
# characteristics.test    Known answers for the characteristics table
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root doc characteristics_table.tcl]

set config   [file join $cases characteristics.toml]
set values   [file join $cases characteristics_values.csv]
set mismatch [file join $cases mismatch_values.csv]
set target   [file join $cases characteristics_target.rst]

# Case file with some text changed, in the scratch folder
proc edited_case {path from to} {
    set text [tables::read_file $path]
    if {[string first $from $text] < 0} {
        error "edited_case: '$from' is not in $path"
    }
    set copy [file join [temporaryDirectory] [pid]_[file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

# Lines of the table from a configuration and a values file
proc case_entries {config_path values_path {samples 3}} {
    lassign [characteristics::read_config $config_path $::root] rows corners
    set found [characteristics::read_values $values_path $corners]
    return [characteristics::entries $rows $corners $found \
        [tables::csv_records $::mismatch] $samples]
}

# Line of the table whose parameter starts with some words
proc entry_of {entries words} {
    foreach entry $entries {
        if {[string match "$words*" [lindex $entry 0]]} {
            return $entry
        }
    }
    error "no line starts with '$words'"
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

test characteristics-config-1 {rows of both files and every corner are read} -body {
    lassign [characteristics::read_config $config $root] rows corners
    list [llength $rows] $corners [dict get [lindex $rows 2] corners] [dict get [lindex $rows 5] stretch]
} -result {10 {tt slow_hot slow_hot_bcs slow_cold fast_cold fast_hot} {slow_hot slow_hot_bcs} 1}

test characteristics-config-2 {an unparsed line in a row fails} -body {
    set path [edited_case $config {unit    = "dB"
corners = ["fast_hot"]} {unit    = "dB"
corners fast_hot}]
    try {
        characteristics::read_config $path $root
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unparsed line 'corners fast_hot'*}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test characteristics-order-1 {figures in bench order, mismatch lines last} -body {
    lmap entry [case_entries $config $values] {lindex $entry 0}
} -result [list \
    {Phase difference less 180, 2 to 8 GHz} \
    {Gain, lowest Sdd21 of either state, 2 to 8 GHz} \
    {Noise figure at 5 GHz, worse state} \
    {Output phase step across a state edge at 5 GHz} \
    {Model against transistors, phase difference at 5 GHz} \
    {Phase difference less 180, 2 to 8 GHz, mismatch at tt, 3 samples (mean 2, sigma 1, mean + 3 sigma 5)} \
    {Gain difference between states, 2 to 8 GHz, mismatch at tt, 3 samples (mean 0.3, sigma 0.2, mean + 3 sigma 0.9)}]

test characteristics-model-1 {a model figure is labelled with both its sides} -body {
    lrange [entry_of [case_entries $config $values] "Model against transistors, phase difference at 5 GHz"] 1 end
} -result {0.01 0.02 0.05 0.06 deg {at most 1.5} fast_hot {model and extracted blocks}}

test characteristics-max-1 {a row held at every corner: five locked, fast_hot apart} -body {
    lrange [entry_of [case_entries $config $values] "Phase difference less 180, 2 to 8 GHz"] 1 end
} -result {0.1 0.2 0.5 0.7 deg {at most 6} fast_hot {extracted blocks}}

test characteristics-min-1 {a row at two corners and its fast_hot row} -body {
    lrange [entry_of [case_entries $config $values] "Gain, lowest"] 1 end
} -result {2.75 {} 3.9 3.56 dB {at least 0} slow_hot_bcs {extracted blocks}}

test characteristics-both-1 {a row with both limits is worst farthest from its middle} -body {
    lrange [entry_of [case_entries $config $values] "Output phase step"] 1 end
} -result {179 180 181.5 180.4 deg {at least 174, at most 186} slow_hot_bcs {extracted blocks}}

test characteristics-stretch-1 {a stretch row at tt beside a binding row} -body {
    lrange [entry_of [case_entries $config $values] "Noise figure"] 1 end
} -result {4.2 4.2 5 5.2 dB {at most 4.5 (stretch) at tt and at most 6 at slow_hot, fast_hot} fast_hot {extracted blocks}}

test characteristics-mismatch-1 {mismatch lines from the mismatch run, worst sample named} -body {
    set entries [case_entries $config $values]
    list [lrange [entry_of $entries "Phase difference less 180, 2 to 8 GHz, mismatch"] 1 end] \
         [lrange [entry_of $entries "Gain difference between states, 2 to 8 GHz, mismatch"] 1 end]
} -result {{1 2 3 {} deg {at most 6} {tt sample 2} {extracted blocks}} {0.1 0.3 0.5 {} dB {at most 1} {tt sample 1} {extracted blocks}}}

test characteristics-reversed-1 {the same table from the values in reverse order} -body {
    set lines [split [string trim [tables::read_file $values]] \n]
    set path [file join [temporaryDirectory] [pid]_reversed.csv]
    set channel [open $path w]
    puts $channel [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
    close $channel
    try {
        expr {[case_entries $config $path] eq [case_entries $config $values]}
    } finally {
        file delete $path
    }
} -result 1

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test characteristics-figure-1 {a figure with no values fails} -body {
    set path [edited_case $values "chain_gain,slow_hot,3.9,dB,schematic\nchain_gain,slow_hot_bcs,2.75,dB,schematic\n" ""]
    try {
        case_entries $config $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*no values of row chain_gain (sparam.s21_min_db)*}

test characteristics-corner-1 {a corner missing from the values fails} -body {
    set path [edited_case $values "phase_difference,slow_cold,0.3,deg,schematic\n" ""]
    try {
        case_entries $config $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*no value of row phase_difference at slow_cold*}

test characteristics-corner-2 {a corner missing from the configuration fails} -body {
    set path [edited_case $config {name    = "fast_hot"} {name    = "fast_warm"}]
    try {
        characteristics::write $path $values $mismatch 3 $target $root
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*configuration has no corner fast_hot*}

test characteristics-garbled-1 {a garbled value fails} -body {
    set path [edited_case $values "chain_gain,slow_hot,3.9," "chain_gain,slow_hot,3.9x,"]
    try {
        case_entries $config $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unparsed value '3.9x' of chain_gain at slow_hot*}

test characteristics-place-1 {a value at an unknown place fails} -body {
    set path [edited_case $values "chain_gain,slow_hot,3.9," "chain_gain,slow_warm,3.9,"]
    try {
        case_entries $config $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unknown place 'slow_warm' of chain_gain*}

test characteristics-disagree-1 {two rows of one figure that disagree at a corner fail} -body {
    set path [edited_case $config {[library]} {[[spec]]
name    = "function_typical"
figure  = "switch.flip_deg"
min     = 174.0
max     = 186.0
corners = ["tt"]

[library]}]
    set values_path [edited_case $values "noise_figure_typical," "function_typical,tt,179.5,deg,schematic\nnoise_figure_typical,"]
    try {
        case_entries $path $values_path
    } finally {
        file delete $path $values_path
    }
} -returnCodes error -match glob -result {*switch.flip_deg reads 180.0 and 179.5 at tt*}

test characteristics-words-1 {a figure with no words fails} -body {
    set path [edited_case $config {figure  = "noise.nf_db"} {figure  = "noise.nf_other_db"}]
    try {
        case_entries $path $values
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*no words for figure noise.nf_other_db*}

test characteristics-samples-1 {a mismatch run of another size fails} -body {
    case_entries $config $values 30
} -returnCodes error -match glob -result {*3 samples of phase_difference_mismatch, not 30*}

test characteristics-missing-1 {a missing values file fails} -body {
    characteristics::read_values [file join $cases no_such_values.csv] {tt}
} -returnCodes error -match glob -result {*no values at*}

# ----------------------------------------------------------------------------
# Written file
# ----------------------------------------------------------------------------

test characteristics-write-1 {the table replaces the text between the markers} -body {
    set path [edited_case $target "Old table text." "Old table text."]
    try {
        characteristics::write $config $values $mismatch 3 $path $root
        set text [tables::read_file $path]
    } finally {
        file delete $path
    }
    list [string first "Old table text." $text] \
         [regexp {The text after the table stays\.} $text] \
         [regexp {\n\.\. characteristics-start\n\n\.\. Written by doc/characteristics_table\.tcl} $text] \
         [regexp {\n   \* - Parameter\n     - Min\n     - Typ \(tt\)\n     - Max\n     - fast_hot\n} $text] \
         [regexp {\n   \* - Gain, lowest Sdd21 of either state, 2 to 8 GHz\n     - 2\.75\n     -\n     - 3\.9\n} $text] \
         [regexp {\n\n\.\. characteristics-end\n} $text]
} -result {-1 1 1 1 1 1}

test characteristics-markers-1 {a file without the start marker fails} -body {
    set path [edited_case $target ".. characteristics-start\n" ""]
    try {
        characteristics::write $config $values $mismatch 3 $path $root
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*has the line '.. characteristics-start' 0 times*}

test characteristics-markers-2 {a file without the end marker fails} -body {
    set path [edited_case $target ".. characteristics-end\n" ""]
    try {
        characteristics::write $config $values $mismatch 3 $path $root
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*has the line '.. characteristics-end' 0 times*}

cleanupTests
