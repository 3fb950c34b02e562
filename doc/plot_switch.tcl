# ============================================================================
# plot_switch.tcl    Output phase across both state edges
# ============================================================================

source [file join [file dirname [info script]] plotlib.tcl]
source [file join [file dirname [info script]] .. meas switch.tcl]

namespace eval switch_plot {
    variable corners {tt slow_cold}
    variable limit_deg 2.0
}

# Trace of one run log
# Rows hold the window centre (ns), the output phase and its distance from
# the final value of the state it is in, NaN for a window across an edge.
proc switch_plot::trace {path} {
    set values   [measlib::read_log $path]
    set figures  [switch::figures $values]
    set measures [measlib::require $values [switch::expected]]
    set rise_ns  [expr {[dict get $measures state_rise_s] * 1e9}]
    set fall_ns  [expr {[dict get $measures state_fall_s] * 1e9}]
    set end_ns   [expr {$switch::first_ns + $switch::step_ns * ($switch::count - 1) + $switch::width_ns}]

    # final value of each state
    set finals [list \
        [switch::phase $measures [switch::last_window_before $rise_ns]] \
        [switch::phase $measures [switch::last_window_before $fall_ns]] \
        [switch::phase $measures [switch::last_window_before $end_ns]]]

    set rows {}
    for {set window 0} {$window < $switch::count} {incr window} {
        set start  [expr {$switch::first_ns + $switch::step_ns * $window}]
        set finish [expr {$start + $switch::width_ns}]
        set phase  [switch::phase $measures $window]
        if {$finish <= $rise_ns + 1e-6} {
            set final [lindex $finals 0]
        } elseif {$start >= $rise_ns - 1e-6 && $finish <= $fall_ns + 1e-6} {
            set final [lindex $finals 1]
        } elseif {$start >= $fall_ns - 1e-6} {
            set final [lindex $finals 2]
        } else {
            set final ""
        }
        if {$final eq ""} {
            set distance NaN
        } else {
            set distance [format %.6f [measlib::phase_distance $phase $final]]
        }
        lappend rows [list [format %.3f [expr {($start + $finish) / 2.0}]] [format %.6f $phase] $distance]
    }
    return [dict create rows $rows rise_ns $rise_ns fall_ns $fall_ns end_ns $end_ns \
        finals $finals figures $figures]
}

# Final window of each state, as centre and phase
proc switch_plot::final_points {trace} {
    dict with trace {}
    set points {}
    foreach end_time [list $rise_ns $fall_ns $end_ns] phase $finals {
        set window [switch::last_window_before $end_time]
        set centre [expr {$switch::first_ns + $switch::step_ns * $window + $switch::width_ns / 2.0}]
        lappend points [list [format %.3f $centre] [format %.6f $phase]]
    }
    return $points
}

# gnuplot script of the two panels
proc switch_plot::script {traces files output label} {
    variable corners
    variable limit_deg
    set first [dict get $traces [lindex $corners 0]]
    set rise  [dict get $first rise_ns]
    set fall  [dict get $first fall_ns]
    set settle $switch::settle_ns

    set text [plotlib::terminal $output]
    append text "
set termoption noenhanced
set multiplot title [plotlib::quoted "narvik 5 GHz output phase across two state edges, extracted blocks, $label"]
set grid
set xrange \[0:[dict get $first end_ns]\]
set lmargin at screen 0.10
set rmargin at screen 0.97
"
    # edges and settling instants
    set number 1
    foreach edge [list $rise $fall] {
        append text "set arrow $number from $edge, graph 0 to $edge, graph 1 nohead lw 1 lc rgb \"#555555\"\n"
        incr number
        set instant [expr {$edge + $settle}]
        append text "set arrow $number from $instant, graph 0 to $instant, graph 1 nohead lw 1.5 dt 2 lc rgb \"black\"\n"
        incr number
    }

    # output phase
    append text "
set tmargin at screen 0.90
set bmargin at screen 0.50
set format x \"\"
set yrange \[-180:180\]
set ytics 90
set ylabel \"output phase (deg)\"
set key at graph 0.99, graph 0.62 right top box opaque samplen 2 spacing 1.1
set label 1 \"state edge\" at [expr {$rise - 0.3}], graph 0.08 right
set label 2 \"edge + [format %g $settle] ns\" at [expr {$rise + $settle + 0.3}], graph 0.08 left
"
    set curves {}
    foreach corner $corners {
        set colour [plotlib::colour $corner]
        set trace  [dict get $traces $corner]
        set words  [join [lmap value [dict get $trace finals] {format %.1f $value}] ", "]
        lappend curves "[plotlib::quoted [dict get $files $corner trace]] using 1:2 with linespoints lw 2 pt 7 ps 0.4 lc rgb \"$colour\" title \"$corner, final values $words deg (circled)\""
        lappend curves "[plotlib::quoted [dict get $files $corner finals]] using 1:2 with points pt 6 ps 2 lw 2 lc rgb \"$colour\" notitle"
    }
    append text "plot [join $curves ", \\\n     "]\n"

    # distance from the final value
    append text "
unset label
set key at graph 0.99, graph 0.97 right top box opaque samplen 2 spacing 1.1
set tmargin at screen 0.46
set bmargin at screen 0.09
set format x \"%g\"
set xlabel \"time (ns), window centres of 1 ns windows\"
set yrange \[-[expr {$limit_deg * 1.25}]:[expr {$limit_deg * 1.25}]\]
set ytics 1
set ylabel \"phase less final value (deg)\"
"
    set curves [list "[expr {$limit_deg}] with lines lw 1 dt 4 lc rgb \"#999999\" title \"settling limit, [format %g $limit_deg] deg\"" \
        "-[expr {$limit_deg}] with lines lw 1 dt 4 lc rgb \"#999999\" notitle"]
    foreach corner $corners {
        set colour [plotlib::colour $corner]
        set worst  [dict get $traces $corner figures settle_err_deg]
        lappend curves "[plotlib::quoted [dict get $files $corner trace]] using 1:3 with linespoints lw 2 pt 7 ps 0.4 lc rgb \"$colour\" title \"$corner, [format %.2f $worst] deg worst from edge + [format %g $settle] ns\""
    }
    append text "plot [join $curves ", \\\n     "]\n"
    append text "unset multiplot\n"
    return $text
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv run output label
    if {$label eq ""} {
        puts stderr "usage: tclsh doc/plot_switch.tcl RUN_FOLDER OUTPUT_PNG RUN_LABEL"
        exit 2
    }
    set work [file join build plots]
    if {[catch {
        set traces [dict create]
        set files  [dict create]
        foreach corner $switch_plot::corners {
            set trace [switch_plot::trace [plotlib::log_path $run switch $corner run.log]]
            dict set traces $corner $trace
            dict set files $corner trace \
                [plotlib::write_data [file join $work switch_$corner.dat] [dict get $trace rows]]
            dict set files $corner finals \
                [plotlib::write_data [file join $work switch_${corner}_finals.dat] [switch_plot::final_points $trace]]
            set figures [dict get $trace figures]
            puts [format "%-10s finals %s deg, flip %.4f deg at the rise and %.4f at the fall, settling %.3f deg" \
                $corner [join [lmap value [dict get $trace finals] {format %.2f $value}] ", "] \
                [dict get $figures flip_rise_deg] [dict get $figures flip_fall_deg] [dict get $figures settle_err_deg]]
        }
        plotlib::gnuplot [file join $work switch.gp] [switch_plot::script $traces $files $output $label] $output
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "plot_switch: $output ([file size $output] bytes)"
}
