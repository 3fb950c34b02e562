# ============================================================================
# logic.tcl    Runs the phase_ctrl benches in Icarus
# ============================================================================

namespace eval logic {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable benches   {state chain reset}
    variable timeout_s 300

    # line tag of each count
    variable tags [dict create failures FAIL unknown_outputs UNKNOWN]
}

# Counts in a bench's summary
proc logic::counts {bench} {
    if {$bench eq "reset"} {
        return {checks failures unknown_outputs}
    }
    return {checks failures}
}

# Summary of one bench's output
# A count must equal the number of lines tagged for it, so a bench that
# stopped between a failure and its summary is not read as clean.
proc logic::summary {text bench names} {
    variable tags
    set summaries {}
    set tagged [dict create FAIL 0 UNKNOWN 0]

    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(FATAL|ERROR)\y} $line]} {
            error "logic: $bench stopped: $line"
        }
        if {![regexp {^(FAIL|UNKNOWN|SUMMARY)\y\s*(\S*)} $line -> tag owner]} {
            continue
        }
        if {$owner ne $bench} {
            error "logic: $bench printed a line of another bench: $line"
        }
        if {$tag eq "SUMMARY"} {
            lappend summaries $line
        } else {
            dict incr tagged $tag
        }
    }

    # one summary
    if {[llength $summaries] == 0} {
        error "logic: $bench printed no summary"
    }
    if {[llength $summaries] > 1} {
        error "logic: $bench printed [llength $summaries] summaries"
    }
    set line   [lindex $summaries 0]
    set fields [lrange [regexp -all -inline {\S+} $line] 2 end]
    if {[llength $fields] != 2 * [llength $names]} {
        error "logic: unparsed summary of $bench: $line"
    }

    # each count once, as a whole number
    set result [dict create]
    foreach {name value} $fields {
        if {[lsearch -exact $names $name] < 0 || [dict exists $result $name]} {
            error "logic: unparsed summary of $bench: $line"
        }
        if {![regexp {^(0|[1-9][0-9]{0,8})$} $value]} {
            error "logic: unparsed count $name '$value' of $bench"
        }
        dict set result $name [expr {$value}]
    }

    # counts against tagged lines
    if {[dict get $result checks] == 0} {
        error "logic: $bench made no checks"
    }
    if {[dict get $result failures] > [dict get $result checks]} {
        error "logic: $bench counted more failures than checks: $line"
    }
    dict for {name tag} $tags {
        set lines [dict get $tagged $tag]
        if {[dict exists $result $name]} {
            if {[dict get $result $name] != $lines} {
                error "logic: $bench counted [dict get $result $name] $name but printed $lines $tag lines"
            }
        } elseif {$lines > 0} {
            error "logic: $bench printed $lines $tag lines and no count of $name"
        }
    }
    return $result
}

# Figures of all benches
proc logic::totals {results} {
    variable benches
    set failures 0
    set unknown  {}
    foreach bench $benches {
        if {![dict exists $results $bench]} {
            error "logic: no result of the $bench bench"
        }
        set result [dict get $results $bench]
        incr failures [dict get $result failures]
        if {[dict exists $result unknown_outputs]} {
            lappend unknown [dict get $result unknown_outputs]
        }
    }
    if {[llength $unknown] != 1} {
        error "logic: [llength $unknown] benches counted unknown outputs, not one"
    }
    return [dict create failures $failures unknown_outputs [lindex $unknown 0]]
}

# Compile and run one bench
# The bench comes first, so its timescale covers phase_ctrl, which has no
# delays and no timescale of its own, and that warning is turned off.
proc logic::run_bench {root folder bench timeout_s} {
    set sources [list \
        [file join $root tb ${bench}_tb.sv] \
        [file join $root rtl phase_ctrl.sv] \
        [file join $root model narvik_model.sv]]
    set params [file join $root tests cases model_ideal.params]
    foreach path [concat $sources [list $params]] {
        if {![file readable $path]} {
            error "logic: no file at $path"
        }
    }
    file mkdir $folder
    set image [file join $folder $bench.vvp]
    file delete $image

    # compile
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s ${bench}_tb {*}$sources 2>@1} output]} {
        error "logic: $bench does not compile\n$output"
    }
    if {$output ne ""} {
        puts $output
    }

    # run
    set status [catch {exec timeout $timeout_s vvp -n $image +narvik_params=$params 2>@1} output options]
    set channel [open [file join $folder $bench.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "logic: $bench did not finish in $timeout_s s"
        }
        error "logic: $bench stopped ([lrange $code 0 2])\n$output"
    }

    # failed checks, for the log
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|UNKNOWN)\y} $line]} {
            puts $line
        }
    }
    return [logic::summary $output $bench [logic::counts $bench]]
}

# All benches, then the figures
proc logic::main {} {
    variable root
    variable benches
    variable timeout_s
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            error "logic: missing tool $tool"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file join $::env(SIGNOFF_DIR) logic]
    } else {
        set folder [file join $root build logic]
    }

    set results [dict create]
    foreach bench $benches {
        set result [logic::run_bench $root $folder $bench $timeout_s]
        dict set results $bench $result
        puts [format "%-6s %5d checks %5d failed" $bench [dict get $result checks] [dict get $result failures]]
    }
    set figures [logic::totals $results]
    puts "failures = [dict get $figures failures]"
    puts "unknown_outputs = [dict get $figures unknown_outputs]"
}

# Runner
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
