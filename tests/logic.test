# ============================================================================
# logic.test    Reader and runner of the phase_ctrl benches
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root tb logic.tcl]

# Case text
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of the files the runner reads
# A case bench, if given, takes the place of the state bench.
proc project_copy {name {bench {}}} {
    set copy [file join [temporaryDirectory] $name]
    lappend ::copies $copy
    file delete -force $copy
    file mkdir [file join $copy tests cases]
    foreach folder {rtl model tb} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    file copy [file join $::cases model_ideal.params] [file join $copy tests cases]
    if {$bench ne ""} {
        file copy -force [file join $::cases $bench] [file join $copy tb state_tb.sv]
    }
    return $copy
}

set copies {}

# Runner's exit status and output
proc run_runner {copy} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] [file join $copy tb logic.tcl] 2>@1} output]
    array set ::env $saved
    return [list $status $output]
}

# Figure lines of the runner's output
proc figure_lines {output} {
    return [regexp -all -inline -line {^(?:failures|unknown_outputs) = .*$} $output]
}

# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

test logic-summary-1 {clean state bench} -body {
    logic::summary [case_text logic_state_clean.out] state {checks failures}
} -result {checks 225 failures 0}

test logic-summary-2 {failed bits are counted} -body {
    logic::summary [case_text logic_chain_failed.out] chain {checks failures}
} -result {checks 1152 failures 3}

test logic-summary-3 {clean reset bench} -body {
    logic::summary [case_text logic_reset_clean.out] reset {checks failures unknown_outputs}
} -result {checks 152 failures 0 unknown_outputs 0}

test logic-summary-4 {unknown outputs apart from failures} -body {
    logic::summary [case_text logic_reset_unknown.out] reset {checks failures unknown_outputs}
} -result {checks 152 failures 1 unknown_outputs 2}

test logic-summary-5 {counts of the runner's benches} -body {
    list [logic::counts state] [logic::counts chain] [logic::counts reset]
} -result {{checks failures} {checks failures} {checks failures unknown_outputs}}

# ----------------------------------------------------------------------------
# Output that must not be read
# ----------------------------------------------------------------------------

test logic-missing-1 {bench stopped before its summary} -body {
    logic::summary [case_text logic_stopped.out] chain {checks failures}
} -returnCodes error -result {logic: chain printed no summary}

test logic-missing-2 {empty output} -body {
    logic::summary "" state {checks failures}
} -returnCodes error -result {logic: state printed no summary}

test logic-missing-3 {reset summary without its unknown outputs} -body {
    set text [string map {" unknown_outputs 0" ""} [case_text logic_reset_clean.out]]
    logic::summary $text reset {checks failures unknown_outputs}
} -returnCodes error -match glob -result {logic: unparsed summary of reset*}

test logic-garbled-1 {letter in a count} -body {
    logic::summary [case_text logic_garbled.out] state {checks failures}
} -returnCodes error -result {logic: unparsed count failures 'O' of state}

test logic-garbled-2 {negative count} -body {
    set text [string map {"failures 0" "failures -1"} [case_text logic_state_clean.out]]
    logic::summary $text state {checks failures}
} -returnCodes error -result {logic: unparsed count failures '-1' of state}

test logic-garbled-3 {count named twice} -body {
    set text [string map {"checks 225" "failures 225"} [case_text logic_state_clean.out]]
    logic::summary $text state {checks failures}
} -returnCodes error -match glob -result {logic: unparsed summary of state*}

test logic-garbled-4 {unknown count name} -body {
    set text [string map {"checks 225" "passes 225"} [case_text logic_state_clean.out]]
    logic::summary $text state {checks failures}
} -returnCodes error -match glob -result {logic: unparsed summary of state*}

test logic-twice-1 {two summaries} -body {
    set text [case_text logic_state_clean.out]
    logic::summary $text$text state {checks failures}
} -returnCodes error -result {logic: state printed 2 summaries}

test logic-count-1 {summary below its failure lines} -body {
    set text [string map {"failures 3" "failures 2"} [case_text logic_chain_failed.out]]
    logic::summary $text chain {checks failures}
} -returnCodes error -result {logic: chain counted 2 failures but printed 3 FAIL lines}

test logic-count-2 {summary above its unknown lines} -body {
    set text [string map {"unknown_outputs 2" "unknown_outputs 0"} [case_text logic_reset_unknown.out]]
    logic::summary $text reset {checks failures unknown_outputs}
} -returnCodes error -result {logic: reset counted 0 unknown_outputs but printed 2 UNKNOWN lines}

test logic-count-3 {unknown lines from a bench without that count} -body {
    set text "UNKNOWN state 1.000 ns: sdo is x\n[case_text logic_state_clean.out]"
    logic::summary $text state {checks failures}
} -returnCodes error -result {logic: state printed 1 UNKNOWN lines and no count of unknown_outputs}

test logic-count-4 {no checks made} -body {
    set text [string map {"checks 225" "checks 0"} [case_text logic_state_clean.out]]
    logic::summary $text state {checks failures}
} -returnCodes error -result {logic: state made no checks}

test logic-count-5 {more failures than checks} -body {
    set text [string map {"checks 1152" "checks 2"} [case_text logic_chain_failed.out]]
    logic::summary $text chain {checks failures}
} -returnCodes error -match glob -result {logic: chain counted more failures than checks*}

test logic-other-1 {summary of another bench} -body {
    logic::summary [case_text logic_state_clean.out] chain {checks failures}
} -returnCodes error -match glob -result {logic: chain printed a line of another bench*}

test logic-fatal-1 {watchdog stop} -body {
    logic::summary [case_text logic_watchdog.out] state {checks failures}
} -returnCodes error -match glob -result {logic: state stopped: FATAL*}

test logic-fatal-2 {error after a summary} -body {
    set text "[case_text logic_state_clean.out]ERROR: tb/state_tb.sv:90: late error\n"
    logic::summary $text state {checks failures}
} -returnCodes error -match glob -result {logic: state stopped: ERROR*}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

test logic-totals-1 {failures of every bench add up} -body {
    logic::totals {
        state {checks 225  failures 1}
        chain {checks 1152 failures 20}
        reset {checks 152  failures 300 unknown_outputs 4000}
    }
} -result {failures 321 unknown_outputs 4000}

test logic-totals-2 {a bench without a result} -body {
    logic::totals {
        state {checks 225 failures 0}
        reset {checks 152 failures 0 unknown_outputs 0}
    }
} -returnCodes error -result {logic: no result of the chain bench}

test logic-totals-3 {no unknown outputs counted} -body {
    logic::totals {
        state {checks 225  failures 0}
        chain {checks 1152 failures 0}
        reset {checks 152  failures 0}
    }
} -returnCodes error -result {logic: 0 benches counted unknown outputs, not one}

# ----------------------------------------------------------------------------
# Runner on copies of the project
# ----------------------------------------------------------------------------

test logic-runner-1 {clean copy passes every bench} -body {
    lassign [run_runner [project_copy clean]] status output
    list $status [figure_lines $output]
} -result {0 {{failures = 0} {unknown_outputs = 0}}}

test logic-runner-2 {planted rising-edge sdo fails the chain bench alone} -body {
    set copy [project_copy planted]
    exec patch -d $copy -p1 -i [file join $::root tests faults phase_ctrl_sdo_rising.patch]
    lassign [run_runner $copy] status output
    regexp -line {^state\s+\d+ checks\s+(\d+) failed} $output -> state
    regexp -line {^chain\s+\d+ checks\s+(\d+) failed} $output -> chain
    regexp -line {^reset\s+\d+ checks\s+(\d+) failed} $output -> reset
    regexp -line {^failures = (\d+)$} $output -> failures
    list $status $state [expr {$chain > 0}] $reset [expr {$failures == $chain}]
} -result {0 0 1 0 1}

test logic-runner-3 {bench that does not compile} -body {
    lassign [run_runner [project_copy broken logic_broken_tb.sv]] status output
    list $status [figure_lines $output] [string match "*state does not compile*" $output]
} -result {1 {} 1}

test logic-runner-4 {bench that ends without its summary} -body {
    lassign [run_runner [project_copy silent logic_silent_tb.sv]] status output
    list $status [figure_lines $output] [string match "*state printed no summary*" $output]
} -result {1 {} 1}

test logic-runner-5 {bench that never finishes} -body {
    set copy [project_copy endless logic_endless_tb.sv]
    logic::run_bench $copy [file join $copy build] state 2
} -returnCodes error -result {logic: state did not finish in 2 s}

test logic-runner-6 {missing parameter file} -body {
    set copy [project_copy unparametered]
    file delete [file join $copy tests cases model_ideal.params]
    lassign [run_runner $copy] status output
    list $status [figure_lines $output] [string match "*no file at*model_ideal.params*" $output]
} -result {1 {} 1}

test logic-runner-7 {watchdog stop fails the run} -body {
    set copy [project_copy stopped]
    set path [file join $copy tb chain_tb.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"WATCHDOG_NS = 100000.0" "WATCHDOG_NS = 100.0"} $text]
    close $channel
    lassign [run_runner $copy] status output
    list $status [figure_lines $output] [string match "*chain stopped*" $output]
} -result {1 {} 1}

test logic-runner-8 {planted exchange of standby and bit 2 fails the state and chain benches} -body {
    set copy [project_copy exchanged]
    exec patch -d $copy -p1 -i [file join $::root tests faults phase_ctrl_standby_bits.patch]
    lassign [run_runner $copy] status output
    regexp -line {^state\s+\d+ checks\s+(\d+) failed} $output -> state
    regexp -line {^chain\s+\d+ checks\s+(\d+) failed} $output -> chain
    regexp -line {^reset\s+\d+ checks\s+(\d+) failed} $output -> reset
    regexp -line {^failures = (\d+)$} $output -> failures
    list $status [expr {$state > 0}] [expr {$chain > 0}] $reset [expr {$failures == $state + $chain}]
} -result {0 1 1 0 1}

foreach copy $copies {
    file delete -force $copy
}
cleanupTests
