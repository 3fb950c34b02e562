# ============================================================================
# plots.tcl    S-parameters and phase difference of one run
# ============================================================================

# Usage: tclsh doc/plots.tcl SPARAM_LOG OUTPUT_PNG RUN_LABEL
# Writes the picture of Sdd21 and Sdd11 of both states and of the phase
# difference less 180 of one sparam run. The label names the run.

source [file join [file dirname [info script]] plotlib.tcl]
source [file join [file dirname [info script]] .. meas sparam.tcl]
source [file join [file dirname [info script]] plot_sparam_corners.tcl]

lassign $argv sparam_log output label
if {$label eq ""} {
    puts stderr "usage: tclsh doc/plots.tcl SPARAM_LOG OUTPUT_PNG RUN_LABEL"
    exit 2
}
set work [file join build plots]

if {[catch {

    # curves of both states, with the phase difference
    lassign [sparam_corners::curves $sparam_log] curves figures
    set values [measlib::read_log $sparam_log]
    set rows {}
    foreach row $curves mhz [sparam::grid] {
        lappend rows [concat $row [list [format %.6f [sparam::phase_error_at $values $mhz]]]]
    }
    set data [plotlib::write_data [file join $work sparam.dat] $rows]

    # gnuplot
    set text [plotlib::terminal $output]
    append text [string map [list @DATA@ [plotlib::quoted $data] \
        @TITLE@ [plotlib::quoted "narvik chain, extracted blocks, $label"]] {
set termoption noenhanced
set multiplot layout 2,1 title @TITLE@
set grid
set xrange [1:10]
set ylabel "dB"
set key at graph 0.02, graph 0.74 left top
plot @DATA@ using 1:2 with lines lw 2 title "Sdd21 state 0", \
     "" using 1:3 with lines lw 2 dt 2 title "Sdd21 state 1", \
     "" using 1:4 with lines lw 2 title "Sdd11 state 0", \
     "" using 1:5 with lines lw 2 dt 2 title "Sdd11 state 1"
set xlabel "frequency (GHz)"
set ylabel "phase difference less 180 (deg)"
set key default
set key top right
plot @DATA@ using 1:6 with lines lw 2 title "state 1 less state 0 less 180"
unset multiplot
}]
    plotlib::gnuplot [file join $work sparam.gp] $text $output
    puts [format "phase difference less 180 up to %.4g deg from 2 to 8 GHz, lowest Sdd21 %.2f dB, highest Sdd11 %.2f dB" \
        [dict get $figures phase_err_deg] [dict get $figures s21_min_db] [dict get $figures s11_max_db]]
} message]} {
    puts stderr $message
    exit 1
}
puts "plots: $output ([file size $output] bytes)"
