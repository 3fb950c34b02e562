# ============================================================================
# measlib.tcl    Reads ngspice measure lines and prints figures
# ============================================================================

namespace eval measlib {
    namespace export read_log require emit wrap_difference phase_distance worst_absolute
}

# Number form of a measure line
set measlib::number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Frequency grid of a deck's sweep, in MHz
proc measlib::grid {start_mhz stop_mhz step_mhz} {
    set tags {}
    for {set mhz $start_mhz} {$mhz <= $stop_mhz} {incr mhz $step_mhz} {
        lappend tags $mhz
    }
    return $tags
}

# Read every "name = value" line of a log
# Every line in which ngspice reports a failed measure stops the read, because
# ngspice keeps a failed measure's old value and a stale figure would pass on.
proc measlib::read_log {path} {
    if {![file readable $path]} {
        error "measlib: no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {meas(ure)?\y.*\yfailed|error.*measure|measure.*error} $line]} {
            error "measlib: failed measure in $path: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        dict lappend values [string tolower $name] $value
    }
    return $values
}

# Take each expected name exactly once
proc measlib::require {values names} {
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "measlib: missing measure $name"
        }
        set found [dict get $values $key]
        if {[llength $found] != 1} {
            error "measlib: measure $name printed [llength $found] times"
        }
        set value [lindex $found 0]
        if {![regexp "^${measlib::number}\$" $value] || [string is double -strict $value] == 0} {
            error "measlib: unparsed value '$value' for measure $name"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Read a wrdata table with a header of vector names
# Returns a dict of column name to list of values, with the first column
# under the name "scale". Every named column must be there, and every field
# a number; a missing file, a short row or an empty table stops the read.
proc measlib::read_columns {path columns} {
    if {![file readable $path]} {
        error "measlib: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[llength $header] < 2} {
        error "measlib: $path has no header of vector names"
    }
    set names [linsert [lrange $header 1 end] 0 scale]
    foreach column $columns {
        if {[string tolower $column] ni $names} {
            error "measlib: $path lacks the column $column"
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measlib: $path has a row of [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp "^${measlib::number}\$" $field]} {
                error "measlib: unparsed field '$field' in $path"
            }
            dict lappend table $name [expr {double($field)}]
        }
    }
    if {[llength [dict get $table scale]] == 0} {
        error "measlib: $path has no rows"
    }
    return $table
}

# Print one figure
proc measlib::emit {name value} {
    puts [format "%s = %.9g" $name $value]
}

# Phase difference less 180, in degrees
# The raw difference is first wrapped to 0 to 360, so a state order that is
# swapped gives the opposite sign and never a multiple of 360.
proc measlib::wrap_difference {phase_one phase_zero} {
    set difference [expr {fmod($phase_one - $phase_zero, 360.0)}]
    if {$difference < 0} {
        set difference [expr {$difference + 360.0}]
    }
    return [expr {$difference - 180.0}]
}

# Signed distance between two phases, -180 to 180 degrees
proc measlib::phase_distance {phase reference} {
    set difference [expr {fmod($phase - $reference + 540.0, 360.0) - 180.0}]
    if {$difference < -180.0} {
        set difference [expr {$difference + 360.0}]
    }
    return $difference
}

# Largest magnitude of a list
proc measlib::worst_absolute {values} {
    if {[llength $values] == 0} {
        error "measlib: no values to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Run a post script
# Reads the log, turns its measures into figures with the command given, and
# prints them; any error stops the script with a non-zero exit.
proc measlib::post {label command arguments} {
    if {[catch {
        set values  [measlib::read_log [measlib::log_path $arguments]]
        set figures [{*}$command $values]
    } message]} {
        puts stderr "$label: $message"
        exit 1
    }
    dict for {name value} $figures {
        measlib::emit $name $value
    }
}

# Main script's log path
# A post script reads the run log in SIGNOFF_DIR, or the path it is given.
proc measlib::log_path {arguments} {
    if {[llength $arguments] >= 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    error "measlib: no log given and SIGNOFF_DIR is not set"
}
