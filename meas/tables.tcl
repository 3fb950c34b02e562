# ============================================================================
# tables.tcl    File, CSV and marker helpers for the table scripts
# ============================================================================

package require csv

namespace eval tables {

    # noise groups in the order of the chain, with their words
    variable noise_groups {
        lna_lg        {LNA input coils}
        lna_m1        {LNA input NMOS}
        lna_m2        {LNA cascodes}
        lna_mb        {LNA drain bleed}
        lna_mbc       {LNA cascode-source bleed}
        lna_rf        {LNA feedback rppd}
        lna_lf        {LNA feedback coils}
        lattice       {lattice}
        buffer_link   {buffer link coils}
        buffer_term   {buffer termination}
        buffer_follow {buffer followers}
        buffer_sink   {buffer cross-driven sinks}
        buffer_load   {buffer resistive sinks}
    }
}

# Whole text of a file that must exist
proc tables::read_file {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Records of a CSV file with a header line, one dict a line
proc tables::csv_records {path} {
    set lines [split [string trim [tables::read_file $path]] \n]
    set columns [csv::split [lindex $lines 0]]
    set records {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set record [dict create]
        foreach name $columns value [csv::split $line] {
            dict set record $name $value
        }
        lappend records $record
    }
    return $records
}

# Replace the lines between two marker lines of a file
proc tables::replace_between {path begin end lines} {
    set text  [tables::read_file $path]
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no markers '$begin' and '$end'"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set text "$head\n[join $lines \n]\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Markers of a KLayout report database, counted inside its items section.
proc tables::marker_count {path} {
    set text [tables::read_file $path]
    if {![regexp {</report-database>\s*$} $text]} {
        error "report database cut short: $path"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "no items section in $path"
    }
    return [regexp -all {<item>} $items]
}
