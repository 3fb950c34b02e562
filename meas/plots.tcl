# ============================================================================
# plots.tcl    Datasheet curves from bench logs, through gnuplot
# ============================================================================

# Usage: tclsh meas/plots.tcl SPARAM_LOG SWITCH_LOG FOLDER SPARAM_LABEL SWITCH_LABEL
# Writes FOLDER/sparam.png and FOLDER/switch.png. Each label names its run.

source [file join [file dirname [info script]] sparam.tcl]
source [file join [file dirname [info script]] switch.tcl]

lassign $argv sparam_log switch_log folder sparam_label switch_label
if {$switch_label eq ""} {
    puts stderr "usage: tclsh meas/plots.tcl SPARAM_LOG SWITCH_LOG FOLDER SPARAM_LABEL SWITCH_LABEL"
    exit 2
}
file mkdir $folder
set work [file join build plots]
file mkdir $work

# S-parameter curves
set values   [measlib::read_log $sparam_log]
set measures [measlib::require $values [sparam::expected]]
set channel [open [file join $work sparam.dat] w]
foreach mhz [sparam::grid] {
    puts $channel [format "%.3f %.6f %.6f %.6f %.6f %.6f" [expr {$mhz / 1000.0}] \
        [dict get $measures s21_db_s0_f$mhz] [dict get $measures s21_db_s1_f$mhz] \
        [dict get $measures s11_db_s0_f$mhz] [dict get $measures s11_db_s1_f$mhz] \
        [measlib::wrap_difference [dict get $measures s21_deg_s1_f$mhz] [dict get $measures s21_deg_s0_f$mhz]]]
}
close $channel

# output phase in each window
set values   [measlib::read_log $switch_log]
set measures [measlib::require $values [switch::expected]]
set channel [open [file join $work switch.dat] w]
for {set window 0} {$window < $switch::count} {incr window} {
    set centre [expr {$switch::first_ns + $switch::step_ns * $window + $switch::width_ns / 2.0}]
    puts $channel [format "%.3f %.6f" $centre [switch::phase $measures $window]]
}
close $channel

# gnuplot
set script [file join $work plots.gp]
set channel [open $script w]
puts $channel [string map [list @WORK@ $work @FOLDER@ $folder @SPARAM@ $sparam_label @SWITCH@ $switch_label] {
set terminal pngcairo size 720,520 font "sans,10"
set output "@FOLDER@/sparam.png"
set multiplot layout 2,1 title "narvik chain, @SPARAM@"
set grid
set xrange [1:10]
set ylabel "dB"
set key bottom right
plot "@WORK@/sparam.dat" using 1:2 with lines lw 2 title "Sdd21 state 0", \
     "" using 1:3 with lines lw 2 dt 2 title "Sdd21 state 1", \
     "" using 1:4 with lines lw 2 title "Sdd11 state 0", \
     "" using 1:5 with lines lw 2 dt 2 title "Sdd11 state 1"
set xlabel "frequency (GHz)"
set ylabel "phase difference - 180 (deg)"
set key top right
plot "@WORK@/sparam.dat" using 1:6 with lines lw 2 title "state 1 - state 0 - 180"
unset multiplot

set output "@FOLDER@/switch.png"
set title "5 GHz output phase across two state edges, @SWITCH@"
set xrange [0:40]
set xlabel "time (ns)"
set ylabel "output phase (deg)"
set yrange [-180:180]
set ytics 45
plot "@WORK@/switch.dat" using 1:2 with linespoints lw 2 pt 7 ps 0.5 title "1 ns windows"
}]
close $channel
exec gnuplot $script
puts "plots: $folder/sparam.png $folder/switch.png"
