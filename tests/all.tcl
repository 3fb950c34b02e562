# ============================================================================
# all.tcl    Runs every tcltest file and lists known misses
# ============================================================================

# A failing case named in tests/misses stays in the suite and is printed as a
# miss; any other failure fails the run.

set folder [file dirname [file normalize [info script]]]

# known misses
set misses [dict create]
set listing [file join $folder misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z0-9_.-]+)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

# each file in its own interpreter
set passed 0
set failed 0
set failures {}
foreach path [lsort [glob -directory $folder *.test]] {
    set output [exec [info nameofexecutable] $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary"
        incr failed
        lappend failures [file tail $path]
        continue
    }
    if {$skip > 0} {
        puts "[file tail $path]: $skip cases skipped, and a skipped case counts as failed"
        incr failed $skip
    }
    incr passed $pass
    foreach name [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[string match "====*" $name]} {
            continue
        }
        lappend failures $name
    }
    incr failed $fail
}

# misses against failures
set unexpected 0
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr unexpected
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0 || ($failed > [llength $failures])}]
