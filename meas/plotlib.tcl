# ============================================================================
# plotlib.tcl    Run logs, data files and gnuplot for the curves
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval plotlib {
    variable width     720
    variable height    520
    variable max_bytes 100000

    # one colour a corner, the same in every picture
    variable colours {
        tt           #1f77b4
        slow_hot     #d62728
        slow_hot_bcs #ff7f0e
        slow_cold    #2ca02c
        fast_cold    #9467bd
        fast_hot     #8c564b
    }
}

# Log of one bench run at one corner or sample
proc plotlib::log_path {run bench where name} {
    set path [file join $run spec $bench $where $name]
    if {![file readable $path]} {
        error "plot: no $name of $bench at $where in $run"
    }
    return $path
}

# Colour of a corner
proc plotlib::colour {corner} {
    variable colours
    if {![dict exists $colours $corner]} {
        error "plot: no colour for corner $corner"
    }
    return [dict get $colours $corner]
}

# Write a data file, one list of numbers a line
proc plotlib::write_data {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Terminal line of every picture
proc plotlib::terminal {output} {
    variable width
    variable height
    return "set terminal pngcairo size $width,$height font \"sans,9\"\nset output \"$output\""
}

# Run gnuplot on a script and check its picture
# gnuplot writes warnings to stderr and still exits 0, so any stderr text
# fails the picture, since a warning there means an empty or clipped curve.
proc plotlib::gnuplot {script text output} {
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not installed (Debian's gnuplot-nox)"
    }
    file mkdir [file dirname $script] [file dirname $output]
    file delete -force $output
    set channel [open $script w]
    puts $channel $text
    close $channel
    if {[catch {exec gnuplot $script} message]} {
        error "plot: gnuplot on $script: $message"
    }
    plotlib::check_png $output
    return $output
}

# A PNG of the set size and under the size limit
proc plotlib::check_png {path} {
    variable width
    variable height
    variable max_bytes
    if {![file exists $path]} {
        error "plot: $path was not written"
    }
    set bytes [file size $path]
    if {$bytes > $max_bytes} {
        error "plot: $path has $bytes bytes, more than $max_bytes"
    }
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"
        || [binary scan $header @16II columns rows] != 2} {
        error "plot: $path is not a PNG"
    }
    if {$columns != $width || $rows != $height} {
        error "plot: $path is $columns x $rows, not $width x $height"
    }
    return $bytes
}

# Quote a title for gnuplot, a newline kept as a line break
proc plotlib::quoted {text} {
    return "\"[string map {\" \\\" \\ \\\\ \n \\n} $text]\""
}
