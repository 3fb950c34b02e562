# ============================================================================
# plot_noise_band.tcl    Noise figure of the worse state, 2 to 8 GHz
# ============================================================================

source [file join [file dirname [info script]] plotlib.tcl]
source [file join [file dirname [info script]] .. meas noise.tcl]
source [file join [file dirname [info script]] characteristics_table.tcl]

namespace eval noise_band {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    # the corners where the sign-off run holds a noise row
    variable corners   {tt slow_hot slow_hot_bcs fast_hot}
    variable config    signoff/narvik.toml
    variable band_row  noise_figure_band

    # the bench's sweep, 2 to 8 GHz in 250 MHz steps
    variable first_mhz 2000
    variable step_mhz  250
    variable points    25

    # agreement with the post log's rows
    variable tolerance_db 0.01
}

# Grid of the sweep in MHz
proc noise_band::grid {} {
    variable first_mhz
    variable step_mhz
    variable points
    set grid {}
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [expr {$first_mhz + $step_mhz * $index}]
    }
    return $grid
}

# Noise figure in dB of an input-referred density in V/sqrt(Hz)
proc noise_band::figure_db {density} {
    return [expr {10.0 * log10([noise::factor [expr {$density * $density}]])}]
}

# Noise figure of one wrdata file, one {GHz dB} pair a point
# wrdata writes the frequency in Hz and the density in V/sqrt(Hz), two
# columns a line. Every line must read so and the grid must be the bench's.
proc noise_band::read_band {path} {
    if {![file readable $path]} {
        error "noise_band: no noise band file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "noise_band: unparsed line $number '[string trim $line]' in $path"
        }
        foreach word $words {
            if {![regexp "^${measlib::number}\$" $word] || ![string is double -strict $word]} {
                error "noise_band: unparsed line $number '[string trim $line]' in $path"
            }
        }
        lassign $words hertz density
        if {$density < 0} {
            error "noise_band: negative density $density at line $number in $path"
        }
        lappend rows [list $hertz $density]
    }
    if {[llength $rows] == 0} {
        error "noise_band: no points in $path"
    }

    # the bench's grid, point by point
    set grid [noise_band::grid]
    if {[llength $rows] != [llength $grid]} {
        error "noise_band: [llength $rows] points in $path, not the [llength $grid] of the bench's grid"
    }
    set figures {}
    foreach row $rows mhz $grid {
        lassign $row hertz density
        if {abs($hertz - $mhz * 1e6) > 1.0} {
            error "noise_band: point at [format %g [expr {$hertz / 1e6}]] MHz in $path, not at $mhz MHz of the bench's grid"
        }
        lappend figures [list [format %.3f [expr {$mhz / 1000.0}]] [noise_band::figure_db $density]]
    }
    return $figures
}

# Worse of the two states at each point
proc noise_band::worse {zero one} {
    if {[llength $zero] != [llength $one]} {
        error "noise_band: states have [llength $zero] and [llength $one] points"
    }
    set rows {}
    foreach first $zero second $one {
        lassign $first ghz figure_zero
        lassign $second other figure_one
        if {$ghz ne $other} {
            error "noise_band: states at $ghz and $other GHz"
        }
        lappend rows [list $ghz [expr {max($figure_zero, $figure_one)}]]
    }
    return $rows
}

# Figure at one grid frequency
proc noise_band::at {rows ghz} {
    foreach row $rows {
        if {abs([lindex $row 0] - $ghz) < 1e-6} {
            return [lindex $row 1]
        }
    }
    error "noise_band: no point at $ghz GHz"
}

# Worst point, {GHz dB}
proc noise_band::worst {rows} {
    set found [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 1] > [lindex $found 1]} {
            set found $row
        }
    }
    return $found
}

# nf_db and nf_band_db of one noise post log
# Every line must read as the post script prints it, and each row once.
proc noise_band::read_post {path} {
    if {![file readable $path]} {
        error "noise_band: no post log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]
            || ![regexp "^${measlib::number}\$" $value] || ![string is double -strict $value]} {
            error "noise_band: unparsed line '$line' in $path"
        }
        if {$name in {nf_db nf_band_db}} {
            if {[dict exists $found $name]} {
                error "noise_band: $name printed twice in $path"
            }
            dict set found $name $value
        }
    }
    foreach name {nf_db nf_band_db} {
        if {![dict exists $found $name]} {
            error "noise_band: no $name in $path"
        }
    }
    return $found
}

# Curve of one corner, checked against its post log
# The curve at 5 GHz must read the post log's nf_db and its worst point its
# nf_band_db, so that the picture and the rows come from the same figures.
proc noise_band::corner {run corner} {
    variable tolerance_db
    set zero  [noise_band::read_band [plotlib::log_path $run noise $corner noise_band_s0.txt]]
    set one   [noise_band::read_band [plotlib::log_path $run noise $corner noise_band_s1.txt]]
    set rows  [noise_band::worse $zero $one]
    set post  [noise_band::read_post [plotlib::log_path $run noise $corner post.log]]

    set centre [noise_band::at $rows 5]
    lassign [noise_band::worst $rows] worst_ghz worst
    foreach {name curve words} [list nf_db $centre "at 5 GHz" nf_band_db $worst "at its worst point"] {
        set row [dict get $post $name]
        if {abs($curve - $row) > $tolerance_db} {
            error [format "noise_band: curve of %s reads %.4f dB %s, post log's %s %.4f dB" \
                $corner $curve $words $name $row]
        }
    }
    return [dict create rows $rows centre $centre worst $worst worst_ghz $worst_ghz]
}

# Limit of the band row in the configuration
proc noise_band::limit {config root} {
    variable band_row
    lassign [characteristics::read_config $config $root] rows corners
    set found {}
    foreach row $rows {
        if {[dict get $row name] eq $band_row} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "noise_band: [llength $found] rows named $band_row in $config, not one"
    }
    set row [lindex $found 0]
    if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
        error "noise_band: row $band_row in $config has no upper limit"
    }
    return [dict get $row max]
}

# gnuplot script of the curves
proc noise_band::script {data found limit output label} {
    variable corners
    variable band_row
    set text [plotlib::terminal $output]
    append text "
set termoption noenhanced
set title [plotlib::quoted "narvik noise figure of the worse state, extracted blocks,\n$label"]
set grid
set xrange \[2:8\]
set xtics 1
set yrange \[0:*\]
set offsets 0, 0, graph 0.08, 0
set xlabel \"frequency (GHz)\"
set ylabel \"noise figure (dB)\"
set key bottom right spacing 1.1 width -2
set arrow 1 from 2, $limit to 8, $limit nohead lw 2 dt 2 lc rgb \"black\" front
set label 1 \"$band_row, at most [format %.1f $limit] dB\" at 2.1, $limit left offset 0, 0.8
"
    set curves {}
    foreach corner $corners {
        set figures [dict get $found $corner]
        lappend curves "[plotlib::quoted [dict get $data $corner]] using 1:2 with linespoints lw 2 pt 7 ps 0.5 lc rgb \"[plotlib::colour $corner]\" title \"$corner, worst [format %.2f [dict get $figures worst]] dB\""
    }
    append text "plot [join $curves ", \\\n     "]\n"
    return $text
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv run output label
    if {$label eq ""} {
        puts stderr "usage: tclsh doc/plot_noise_band.tcl RUN_FOLDER OUTPUT_PNG RUN_LABEL"
        exit 2
    }
    set work [file join build plots]
    if {[catch {
        set limit [noise_band::limit [file join $noise_band::root $noise_band::config] $noise_band::root]
        set found [dict create]
        set data  [dict create]
        foreach corner $noise_band::corners {
            set figures [noise_band::corner $run $corner]
            dict set found $corner $figures
            dict set data $corner [plotlib::write_data [file join $work noise_band_$corner.dat] [dict get $figures rows]]
            set rows [dict get $figures rows]
            puts [format "%-13s NF at 2, 5, 8 GHz %5.2f %5.2f %5.2f dB, worst %5.2f dB at %.2f GHz" \
                $corner [noise_band::at $rows 2] [noise_band::at $rows 5] [noise_band::at $rows 8] \
                [dict get $figures worst] [dict get $figures worst_ghz]]
        }
        plotlib::gnuplot [file join $work noise_band.gp] [noise_band::script $data $found $limit $output $label] $output
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "plot_noise_band: $output ([file size $output] bytes)"
}
