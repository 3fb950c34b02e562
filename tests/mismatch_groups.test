# ============================================================================
# mismatch_groups.test    Known answers for the group mismatch runs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root doc mismatch_groups.tcl]

# Case text with one string changed
proc case_text {name {from ""} {to ""}} {
    set text [tables::read_file [file join $::cases $name]]
    if {$from ne ""} {
        if {[string first $from $text] < 0} {
            error "case_text: '$from' is not in $name"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Groups of the case's devices, in netlist order
proc case_groups {text} {
    set devices [groups::devices $text]
    set classes [groups::classify $devices]
    return [lmap device $devices {dict get $classes [dict get $device line]}]
}

# Run folder with a sparam log: every gain 3 dB, one 2.5 dB point in band
# and one 1 dB point out of it, and the probes given
proc run_folder {probes {errors ""}} {
    set folder [file join [temporaryDirectory] groups_[pid]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "phase_unit_deg = 90"
    foreach state {0 1} {
        foreach mhz [sparam::grid] {
            set gain 3.0
            if {$state == 1 && $mhz == 5000} {
                set gain 2.5
            }
            if {$state == 0 && $mhz == 9000} {
                set gain 1.0
            }
            puts $channel "s21_db_s${state}_f$mhz = $gain"
            puts $channel "s21_deg_s${state}_f$mhz = [expr {$state * 180.0}]"
            puts $channel "s11_db_s${state}_f$mhz = -10"
        }
    }
    dict for {name value} $probes {
        puts $channel "$name = $value"
    }
    close $channel
    set channel [open [file join $folder run.err] w]
    puts -nonewline $channel $errors
    close $channel
    return $folder
}

set probes {
    probe_vbp_mv        440.0
    probe_reference_ua  1.0e-4
    probe_lna_p_ma      7.2e-3
    probe_lna_n_ma      7.0e-3
    probe_follower_p_ma 8.0e-3
    probe_follower_n_ma 8.1e-3
}

test groups-devices-1 {kit devices are read, plain ones skipped} -body {
    set devices [groups::devices [case_text groups_cells.spice]]
    list [llength $devices] [lmap device $devices {dict get $device name}] \
        [dict get [lindex $devices 0] nets]
} -result {12 {x0 x7 x10 x14 x6 x2 x10 x5 x8 x20 x1 x2} {vss ibias ibias vss}}

test groups-classify-1 {each device falls in its group} -body {
    case_groups [case_text groups_cells.spice]
} -result {bias_mirror bias_mirror bias_mirror bias_reference mim lna_input lna_input lna_drain_bleed lna_source_bleed lna_feedback buffer_follower buffer_follower}

test groups-classify-2 {a device that no rule takes fails} -body {
    case_groups [case_text groups_cells.spice "X14 py VBP" "X14 py VCAS"]
} -returnCodes error -match glob -result {*no rule takes bias x14*}

test groups-devices-2 {a kit device that the rules do not know fails} -body {
    groups::devices [case_text groups_cells.spice "VSS sg13_lv_nmos ad" "VSS sg13_hv_nmos ad"]
} -returnCodes error -match glob -result {*calls 'sg13_hv_nmos'*}

test groups-devices-3 {a continuation line fails} -body {
    groups::devices [case_text groups_cells.spice "X10 sw VSS VSS rppd l=2.05u w=1u" "X10 sw VSS VSS rppd\n+ l=2.05u w=1u"]
} -returnCodes error -match glob -result {*continuation line*}

test groups-rewrite-1 {other groups get mm_ok=0 and a grounded twin} -body {
    set text [case_text groups_cells.spice]
    set devices [groups::devices $text]
    set lines [split [groups::rewrite $text $devices [groups::classify $devices] {lna_input}] \n]
    list [lindex $lines 3] [lindex $lines 4] [lindex $lines 18] [llength $lines]
} -result {{X0 VSS IBIAS IBIAS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0 mm_ok=0} {X0_twin 0 0 0 0 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0} {X2 casp gatep VSS VSS sg13_lv_nmos w=4.29u l=0.13u pre_layout=0} 37}

test groups-rewrite-2 {keeping every group leaves the text as it stands} -body {
    set text [case_text groups_cells.spice]
    set devices [groups::devices $text]
    set classes [groups::classify $devices]
    expr {[groups::rewrite $text $devices $classes [lsort -unique [dict values $classes]]] eq $text}
} -result 1

test groups-rewrite-3 {a device that sets mm_ok already fails} -body {
    set text [case_text groups_cells.spice "l=2.05u w=1u" "l=2.05u w=1u mm_ok=1"]
    set devices [groups::devices $text]
    groups::rewrite $text $devices [groups::classify $devices] {}
} -returnCodes error -match glob -result {*already sets mm_ok*}

test groups-probe-1 {probes sum the right devices on their paths} -body {
    set devices [groups::devices [case_text groups_cells.spice]]
    set lines [groups::probe_lines $devices [groups::classify $devices]]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines "*probe_lna_p_ma +*"] [lindex $lines end]
} -result {op {{let probe_lna_p_ma = probe_lna_p_ma + abs(@n.xnarvik.xlna.xcore.x2.nsg13_lv_nmos[ids])}} {print probe_vbp_mv probe_reference_ua probe_lna_p_ma probe_lna_n_ma probe_follower_p_ma probe_follower_n_ma}}

test groups-probe-2 {a probe with no device fails} -body {
    set devices [groups::devices [case_text groups_cells.spice "X2 sourcen gaten VDD" "X2 sourcep gaten VDD"]]
    groups::probe_lines $devices [groups::classify $devices]
} -returnCodes error -match glob -result {*no device of buffer_follower touches sourcen*}

test groups-deck-1 {the probes go ahead of the .endc} -body {
    set deck [groups::deck [case_text groups_run.sp] {op {print probe_vbp_mv}}]
    lrange [split $deck \n] 4 8
} -result {.control {ac lin 91 1e9 10e9} op {print probe_vbp_mv} .endc}

test groups-deck-2 {a deck with no seed fails} -body {
    groups::deck [case_text groups_run.sp ".option seed=7 " ".option "] {op}
} -returnCodes error -match glob -result {*sets no seed*}

test groups-deck-3 {a deck with no mismatch library fails} -body {
    groups::deck [case_text groups_run.sp "mos_tt_mismatch" "mos_tt"] {op}
} -returnCodes error -match glob -result {*no mismatch library*}

test groups-result-1 {the lowest in-band gain and the probes in their units} -body {
    set folder [run_folder $probes]
    set result [groups::result $folder]
    file delete -force $folder
    list [dict get $result s21_min_db] [dict get $result vbp_mv] \
        [format %.4g [dict get $result reference_ua]] [format %.4g [dict get $result lna_p_ma]]
} -result {2.5 440.0 100 7.2}

test groups-result-2 {a run with a missing probe fails} -body {
    set folder [run_folder [dict remove $probes probe_lna_n_ma]]
    try {
        groups::result $folder
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*missing measure probe_lna_n_ma*}

test groups-result-3 {a failed measure in the error stream fails} -body {
    set folder [run_folder $probes "Error: measure s21_db_s0_f2000 failed\n"]
    try {
        groups::result $folder
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*failed measure*}

test groups-fit-1 {a straight line is fitted exactly} -body {
    lassign [groups::fit {1.0 2.0 3.0 4.0} {3.0 5.0 7.0 9.0}] slope share
    list [format %.6f $slope] [format %.6f $share]
} -result {2.000000 1.000000}

test groups-fit-2 {a fit over values that do not vary fails} -body {
    groups::fit {1.0 1.0 1.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*do not vary*}

test groups-words-1 {the netlist words follow the cells' headers} -body {
    set text [case_text groups_cells.spice]
    list [string match "the extracted chain*" [groups::netlist_words $text]] \
        [groups::netlist_words [string map {"extracted by Magic" "schematic"} $text]] \
        [groups::netlist_words [string map {"* buffer, extracted by Magic" "* buffer, schematic"} $text]]
} -result {1 {the chain on its schematics} {a chain with 2 of its 3 cells extracted}}

# Finished run folder: the mirror and the whole move 1 dB for each percent
# of LNA current, and every other group stays at the run with no mismatch
proc finished_folder {{drop ""} {garble ""}} {
    set folder [file join [temporaryDirectory] groups_finished_[pid]]
    file delete -force $folder
    file mkdir [file join $folder whole sample_1]
    file copy [file join $::cases groups_cells.spice] [file join $folder whole sample_1 cells.spice]
    set channel [open [file join $folder context.txt] w]
    puts $channel "a case"
    close $channel
    set lines [list "group,sample,s21_min_db,vbp_mv,reference_ua,lna_p_ma,lna_n_ma,follower_p_ma,follower_n_ma"]
    lappend lines "none,1,4.0,440.0,100.0,7.0,7.0,8.0,8.0"
    set moving {whole bias_mirror bias}
    set still {bias_reference mim lna_input lna_drain_bleed lna_source_bleed lna_feedback buffer_follower}
    foreach group [list {*}$moving {*}$still] {
        foreach sample {1 2 3} step {-1 0 1} {
            if {"$group $sample" eq $drop} {
                continue
            }
            if {$group ni $moving} {
                set step 0
            }
            set current [expr {7.0 * (1.0 + 0.01 * $step)}]
            lappend lines "$group,$sample,[expr {4.0 + $step}],[expr {440.0 - $step}],100.0,$current,$current,8.0,8.0"
        }
    }
    set channel [open [file join $folder results.csv] w]
    puts $channel [string map [list $garble x$garble] [join $lines \n]]
    close $channel
    return $folder
}

test groups-finish-1 {a finished run gives its known sigmas and fits} -body {
    set folder [finished_folder]
    set path [file join $folder table.rst]
    set channel [open $path w]
    puts $channel ".. groups begin: written by doc/mismatch_groups.tcl\n.. groups end"
    close $channel
    groups::finish $folder 3 $path
    set text [tables::read_file $path]
    file delete -force $folder
    list [regexp {from a case\.} [string map {\n " "} $text]] \
        [regexp {bias mirror[^\n]*\n     - 3\n     - 1\.0000\n     - 100\.0%\n     - 1\.000\n     - 0\.000\n     - 1\.000\n} $text] \
        [regexp {sum of the groups above\n     - 12\n     - 1\.0000\n     - 100\.0%\n} $text] \
        [regexp {LNA input devices\n     - 2\n     - 0\.0000\n     - 0\.0%\n} $text] \
        [regexp {by 0\.0000 dB rms} [string map {\n " "} $text]] \
        [regexp {explains 100% of the variance of s21_min_db, with 1\.000 dB for each percent} [string map {\n " "} $text]]
} -result {1 1 1 1 1 1}

test groups-finish-2 {a group with a sample missing fails} -body {
    set folder [finished_folder "lna_input 2"]
    try {
        groups::finish $folder 3 ""
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*no sample 2 of lna_input*}

test groups-finish-3 {a garbled value fails} -body {
    set folder [finished_folder "" "440.0,100.0,7.0,7.0,8.0,8.0"]
    try {
        groups::finish $folder 3 ""
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*unparsed*}

test groups-write-1 {the table goes between the markers and the rest stays} -body {
    set path [file join [temporaryDirectory] groups_[pid].rst]
    set channel [open $path w]
    puts $channel "head\n.. groups begin: written by doc/mismatch_groups.tcl\nold\n.. groups end\ntail"
    close $channel
    groups::write $path {new}
    set text [tables::read_file $path]
    file delete $path
    set text
} -result "head\n.. groups begin: written by doc/mismatch_groups.tcl\n\nnew\n\n.. groups end\ntail\n"

test groups-write-2 {a file without markers fails} -body {
    set path [file join [temporaryDirectory] groups_[pid].rst]
    set channel [open $path w]
    puts $channel "head\ntail"
    close $channel
    try {
        groups::write $path {}
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*has no markers*}

cleanupTests
