# ============================================================================
# plot_sparam_corners.tcl    Sdd21 and Sdd11 of both states at six corners
# ============================================================================

source [file join [file dirname [info script]] plotlib.tcl]
source [file join [file dirname [info script]] .. meas sparam.tcl]

namespace eval sparam_corners {
    variable corners {tt slow_hot slow_hot_bcs slow_cold fast_cold fast_hot}
}

# Curves of one run log
# Each line holds GHz, Sdd21 of states 0 and 1, then Sdd11 of states 0 and 1.
# The post script's own checks run first, so a log that it would refuse
# draws no curve either.
proc sparam_corners::curves {path} {
    set values   [measlib::read_log $path]
    set figures  [sparam::figures $values]
    set measures [measlib::require $values [sparam::expected]]
    set rows {}
    foreach mhz [sparam::grid] {
        lappend rows [list [format %.3f [expr {$mhz / 1000.0}]] \
            [dict get $measures s21_db_s0_f$mhz] [dict get $measures s21_db_s1_f$mhz] \
            [dict get $measures s11_db_s0_f$mhz] [dict get $measures s11_db_s1_f$mhz]]
    }
    return [list $rows $figures]
}

# Sdd21 of state 0 at one grid frequency
proc sparam_corners::gain_at {rows ghz} {
    foreach row $rows {
        if {abs([lindex $row 0] - $ghz) < 1e-6} {
            return [lindex $row 1]
        }
    }
    error "sparam_corners: no point at $ghz GHz"
}

# Largest difference between the states, Sdd21 or Sdd11, in dB
proc sparam_corners::state_difference {rows} {
    set largest 0.0
    foreach row $rows {
        lassign $row ghz gain_zero gain_one match_zero match_one
        set largest [expr {max($largest, abs($gain_one - $gain_zero), abs($match_one - $match_zero))}]
    }
    return $largest
}

# gnuplot script of the two panels
proc sparam_corners::script {data output label difference} {
    variable corners
    set text [plotlib::terminal $output]
    append text "
set termoption noenhanced
set multiplot title [plotlib::quoted "narvik Sdd21 and Sdd11 of both states, extracted blocks, $label"]
set grid
set xrange \[1:10\]
set lmargin at screen 0.09
set rmargin at screen 0.78
set object 1 rect from 2, graph 0 to 8, graph 1 behind fillcolor rgb \"#eeeeee\" fillstyle solid noborder
set key at screen 0.99, screen 0.91 right top spacing 1.1 width -2
set label 1 \"state 0 solid,\\nstate 1 dashed,\\nwithin [format %.1g $difference] dB\\nof state 0\" at screen 0.80, screen 0.60 left
set label 2 \"2 to 8 GHz\\nshaded\" at screen 0.80, screen 0.40 left
"

    # Sdd21
    append text "
set tmargin at screen 0.91
set bmargin at screen 0.53
set format x \"\"
set ylabel \"Sdd21 (dB)\"
"
    set curves {}
    foreach corner $corners {
        set colour [plotlib::colour $corner]
        lappend curves "[plotlib::quoted [dict get $data $corner]] using 1:2 with lines lw 2 lc rgb \"$colour\" title \"$corner\""
        lappend curves "\"\" using 1:3 with lines lw 2 dt 2 lc rgb \"$colour\" notitle"
    }
    append text "plot [join $curves ", \\\n     "]\n"

    # Sdd11
    append text "
unset label
set key off
set tmargin at screen 0.47
set bmargin at screen 0.09
set format x \"%g\"
set xlabel \"frequency (GHz)\"
set ylabel \"Sdd11 (dB)\"
"
    set curves {}
    foreach corner $corners {
        set colour [plotlib::colour $corner]
        lappend curves "[plotlib::quoted [dict get $data $corner]] using 1:4 with lines lw 2 lc rgb \"$colour\" notitle"
        lappend curves "\"\" using 1:5 with lines lw 2 dt 2 lc rgb \"$colour\" notitle"
    }
    append text "plot [join $curves ", \\\n     "]\n"
    append text "unset multiplot\n"
    return $text
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv run output label
    if {$label eq ""} {
        puts stderr "usage: tclsh doc/plot_sparam_corners.tcl RUN_FOLDER OUTPUT_PNG RUN_LABEL"
        exit 2
    }
    set work [file join build plots]
    if {[catch {
        set data [dict create]
        set difference 0.0
        foreach corner $sparam_corners::corners {
            lassign [sparam_corners::curves [plotlib::log_path $run sparam $corner run.log]] rows figures
            dict set data $corner [plotlib::write_data [file join $work sparam_$corner.dat] $rows]
            set difference [expr {max($difference, [sparam_corners::state_difference $rows])}]
            puts [format "%-13s Sdd21 at 2, 5, 8 GHz %6.2f %6.2f %6.2f dB, lowest %6.2f dB, highest Sdd11 %6.2f dB" \
                $corner [sparam_corners::gain_at $rows 2] [sparam_corners::gain_at $rows 5] \
                [sparam_corners::gain_at $rows 8] [dict get $figures s21_min_db] [dict get $figures s11_max_db]]
        }
        plotlib::gnuplot [file join $work sparam_corners.gp] [sparam_corners::script $data $output $label $difference] $output
        puts [format "states differ by at most %.2g dB in Sdd21 and Sdd11, 1 to 10 GHz" $difference]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "plot_sparam_corners: $output ([file size $output] bytes)"
}
