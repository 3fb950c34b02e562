# ============================================================================
# plot_phase_mismatch.tcl    Phase difference spread over mismatch samples
# ============================================================================

source [file join [file dirname [info script]] plotlib.tcl]
source [file join [file dirname [info script]] .. meas sparam.tcl]

namespace eval phase_mismatch {}

# Phase difference less 180 of one run log, one value a grid frequency
proc phase_mismatch::errors {path} {
    set values [measlib::read_log $path]
    sparam::figures $values
    set errors {}
    foreach mhz [sparam::grid] {
        lappend errors [sparam::phase_error_at $values $mhz]
    }
    return $errors
}

# Sample folders of a run, exactly as many as asked for
proc phase_mismatch::sample_logs {run samples} {
    set folder [file join $run spec sparam]
    set found [llength [glob -nocomplain -directory $folder -type d tt_sample_*]]
    if {$found != $samples} {
        error "phase_mismatch: $found sample folders in $folder, not $samples"
    }
    set paths {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend paths [plotlib::log_path $run sparam tt_sample_$sample run.log]
    }
    return $paths
}

# Mean, sigma, least and greatest at each frequency
# Each curve is a list of errors on the same grid, one curve a sample.
proc phase_mismatch::spread {curves} {
    set count [llength $curves]
    if {$count < 2} {
        error "phase_mismatch: $count samples give no sigma"
    }
    set rows {}
    set points [llength [lindex $curves 0]]
    for {set index 0} {$index < $points} {incr index} {
        set values [lmap curve $curves {lindex $curve $index}]
        if {[llength $values] != $count || "" in $values} {
            error "phase_mismatch: samples of unequal length"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($squares / ($count - 1))}]
        lappend rows [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $rows
}

# Worst of the spread over a range of frequencies
# Returns the largest |mean| + 3 sigma and the largest |sample|, with their
# frequencies in MHz.
proc phase_mismatch::worst {rows low_mhz high_mhz} {
    set three_sigma {0.0 0}
    set sample      {0.0 0}
    foreach mhz [sparam::grid] row $rows {
        if {$mhz < $low_mhz || $mhz > $high_mhz} {
            continue
        }
        lassign $row mean sigma least greatest
        set bound [expr {abs($mean) + 3.0 * $sigma}]
        if {$bound > [lindex $three_sigma 0]} {
            set three_sigma [list $bound $mhz]
        }
        set largest [expr {max(abs($least), abs($greatest))}]
        if {$largest > [lindex $sample 0]} {
            set sample [list $largest $mhz]
        }
    }
    return [list $three_sigma $sample]
}

# gnuplot script
proc phase_mismatch::script {data output label samples} {
    set text [plotlib::terminal $output]
    append text "
set termoption noenhanced
set title [plotlib::quoted "narvik phase difference less 180 over $samples mismatch samples at tt, extracted blocks,\n$label"]
set grid
set xrange \[1:10\]
set xlabel \"frequency (GHz)\"
set ylabel \"phase difference less 180 (deg)\"
set object 1 rect from 2, graph 0 to 8, graph 1 behind fillcolor rgb \"#eeeeee\" fillstyle solid noborder
set label 1 \"2 to 8 GHz band shaded\" at 2.1, graph 0.05 left
set key top left box opaque samplen 2 spacing 1.1
plot [plotlib::quoted $data] using 1:(\$2 - 3 * \$3):(\$2 + 3 * \$3) with filledcurves fillcolor rgb \"#1f77b4\" fillstyle transparent solid 0.25 noborder title \"mean +/- 3 sigma\", \\
     \"\" using 1:4 with lines lw 1 dt 2 lc rgb \"#d62728\" title \"least and greatest sample\", \\
     \"\" using 1:5 with lines lw 1 dt 2 lc rgb \"#d62728\" notitle, \\
     \"\" using 1:6 with lines lw 2 lc rgb \"black\" title \"tt without mismatch\", \\
     \"\" using 1:2 with lines lw 2 dt 2 lc rgb \"#ff7f0e\" title \"mean of $samples samples\"
"
    return $text
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv run samples output label
    if {$label eq "" || ![string is integer -strict $samples]} {
        puts stderr "usage: tclsh doc/plot_phase_mismatch.tcl RUN_FOLDER SAMPLES OUTPUT_PNG RUN_LABEL"
        exit 2
    }
    set work [file join build plots]
    if {[catch {
        set nominal [phase_mismatch::errors [plotlib::log_path $run sparam tt run.log]]
        set curves [lmap path [phase_mismatch::sample_logs $run $samples] {phase_mismatch::errors $path}]
        set rows [phase_mismatch::spread $curves]
        set lines {}
        foreach mhz [sparam::grid] row $rows error $nominal {
            lappend lines [list [format %.3f [expr {$mhz / 1000.0}]] {*}[lmap value $row {format %.6f $value}] \
                [format %.6f $error]]
        }
        set data [plotlib::write_data [file join $work phase_mismatch.dat] $lines]
        plotlib::gnuplot [file join $work phase_mismatch.gp] \
            [phase_mismatch::script $data $output $label $samples] $output
        foreach {words low high} {{2 to 8 GHz} 2000 8000 {1 to 10 GHz} 1000 10000} {
            lassign [phase_mismatch::worst $rows $low $high] three_sigma sample
            puts [format "%-11s |mean| + 3 sigma up to %.4f deg at %.1f GHz, worst sample %.4f deg at %.1f GHz" \
                $words [lindex $three_sigma 0] [expr {[lindex $three_sigma 1] / 1000.0}] \
                [lindex $sample 0] [expr {[lindex $sample 1] / 1000.0}]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "plot_phase_mismatch: $output ([file size $output] bytes)"
}
