# ============================================================================
# results_table.tcl    Collects bench figures into one results table
# ============================================================================

# Reads the values.csv that each `signoff sim` run leaves, and writes the rows
# of one corner as a Markdown table. A bench with no values file stops it.

source [file join [file dirname [info script]] tables.tcl]

set output [lindex $argv 0]
set corner [lindex $argv 1]
if {$output eq "" || $corner eq ""} {
    puts stderr "usage: tclsh meas/results_table.tcl OUTPUT CORNER"
    exit 2
}

set rows {}
foreach folder [lsort [glob -nocomplain -directory build/signoff -type d narvik.sim.*]] {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {
        puts stderr "results_table: no values in $folder"
        exit 1
    }
    foreach record [tables::csv_records $path] {
        if {[string match "$corner*" [dict get $record where]]} {
            lappend rows $record
        }
    }
}
if {[llength $rows] == 0} {
    puts stderr "results_table: no rows at $corner"
    exit 1
}

# table
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "| row | where | value | unit | netlist |"
puts $channel "|---|---|---|---|---|"
foreach record $rows {
    puts $channel [format "| %s | %s | %s | %s | %s |" [dict get $record row] [dict get $record where] \
        [dict get $record value] [dict get $record unit] [dict get $record netlist]]
}
close $channel

set channel [open $output r]
puts [read $channel]
close $channel
