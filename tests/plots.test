# ============================================================================
# plots.test    Known answers for the data behind the curves
# ============================================================================

# gnuplot itself runs only in `make plots`; these cases check what the
# curves are drawn from, and the size check of every picture.

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root doc plot_sparam_corners.tcl]
source [file join $root doc plot_phase_mismatch.tcl]
source [file join $root doc plot_noise_shares.tcl]
source [file join $root doc plot_noise_band.tcl]
source [file join $root doc plot_switch.tcl]

# Text into a scratch file
proc scratch {name text {binary 0}} {
    set path [file join [temporaryDirectory] [pid]_$name]
    set channel [open $path w]
    if {$binary} {
        fconfigure $channel -translation binary
    }
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Start of a PNG of a given size, padded to a number of bytes
proc png_bytes {columns rows bytes} {
    set head [binary format a8Ia4II "\x89PNG\r\n\x1a\n" 13 IHDR $columns $rows]
    return "$head[string repeat \x00 [expr {$bytes - [string length $head]}]]"
}

# Switch log with known phases
# State 0 reads -90 degrees, state 1 reads 90. The two windows after each edge
# start 10 degrees off (rise) or -5 degrees off (fall); a window across an
# edge reads 0.
proc switch_log {} {
    set lines [list "state_rise_s = 5e-09" "state_fall_s = 2e-08" "supply_power_w = 0.03"]
    for {set window 0} {$window < $switch::count} {incr window} {
        set start  [expr {$switch::first_ns + $switch::step_ns * $window}]
        set finish [expr {$start + $switch::width_ns}]
        if {$finish <= 5.0} {
            set phase -90.0
        } elseif {$start < 5.0} {
            set phase 0.0
        } elseif {$finish <= 20.0} {
            set phase [expr {$start < 6.0 ? 100.0 : 90.0}]
        } elseif {$start < 20.0} {
            set phase 0.0
        } else {
            set phase [expr {$start < 21.0 ? -95.0 : -90.0}]
        }
        set radians [expr {$phase * acos(-1.0) / 180.0}]
        lappend lines [format "tone_i_w%d = %.12e" $window [expr {cos($radians)}]]
        lappend lines [format "tone_q_w%d = %.12e" $window [expr {-sin($radians)}]]
    }
    return [scratch switch.log "[join $lines \n]\n"]
}

# Noise post log with the shares given
proc noise_post {shares {figure 4.5}} {
    set lines [list "nf_db_s0 = $figure" "nf_db_s1 = $figure" "nf_db = $figure"]
    dict for {group value} $shares {
        lappend lines "share_${group}_pct = $value"
    }
    return [scratch noise_post.log "[join $lines \n]\n"]
}

# Shares of every named group, 8% each, and the rest in one more group
proc full_shares {} {
    set shares [dict create]
    foreach {group words} $noise_shares::groups {
        dict set shares $group 7.0
    }
    dict set shares bench [expr {100.0 - 7.0 * [dict size $shares]}]
    return $shares
}

# Run folder of the noise bench at every corner of the band curve
# Each corner holds the two case files named and a post log of the lines
# given; a corner in skip gets no folder and a file in drop is left out.
proc noise_band_run {post {zero noise_band_ktr.txt} {one noise_band_rising.txt} {skip {}} {drop {}}} {
    set run [file join [temporaryDirectory] [pid]_noise_run]
    file delete -force $run
    foreach corner $noise_band::corners {
        if {$corner in $skip} {
            continue
        }
        set folder [file join $run spec noise $corner]
        file mkdir $folder
        file copy [file join $::cases $zero] [file join $folder noise_band_s0.txt]
        file copy [file join $::cases $one] [file join $folder noise_band_s1.txt]
        set channel [open [file join $folder post.log] w]
        puts -nonewline $channel $post
        close $channel
        foreach name $drop {
            file delete [file join $folder $name]
        }
    }
    return $run
}

# Post log of the case files' worse curve, 3.0103 dB at 5 GHz and 5.5145 dB at 8 GHz
proc band_post {{centre 3.01029996} {worst 5.51449998}} {
    return "nf_db_s0 = 3.01029996\nnf_db_s1 = 3.01029996\nnf_db = $centre\nnf_band_db = $worst\nshare_lattice_pct = 100\n"
}

# Figures of a worse curve at 2, 5 and 8 GHz
proc band_points {rows} {
    lmap ghz {2 5 8} {format %.4f [noise_band::at $rows $ghz]}
}

# ----------------------------------------------------------------------------
# Picture check
# ----------------------------------------------------------------------------

test plots-png-1 {a PNG of the set size passes} -body {
    set path [scratch good.png [png_bytes 720 520 2000] 1]
    try {
        plotlib::check_png $path
    } finally {
        file delete $path
    }
} -result 2000

test plots-png-2 {a PNG of another size fails} -body {
    set path [scratch small.png [png_bytes 640 480 2000] 1]
    try {
        plotlib::check_png $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*is 640 x 480, not 720 x 520*}

test plots-png-3 {a PNG over 100 kB fails} -body {
    set path [scratch large.png [png_bytes 720 520 100001] 1]
    try {
        plotlib::check_png $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*100001 bytes, more than 100000*}

test plots-png-4 {a file that is not a PNG fails} -body {
    set path [scratch text.png "set terminal pngcairo\n"]
    try {
        plotlib::check_png $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*is not a PNG*}

test plots-png-5 {a picture that was not written fails} -body {
    plotlib::check_png [file join [temporaryDirectory] no_such.png]
} -returnCodes error -match glob -result {*was not written*}

test plots-stamp-1 {the comment chunk follows the header with its checksum} -body {
    set path [scratch stamped.png [png_bytes 720 520 2000] 1]
    try {
        plotlib::stamp $path "Generated by a case"
        set size [plotlib::check_png $path]
        set channel [open $path rb]
        set bytes [read $channel]
        close $channel
    } finally {
        file delete $path
    }
    binary scan [string range $bytes 33 40] Ia4 length type
    set data [string range $bytes 41 [expr {40 + $length}]]
    binary scan [string range $bytes [expr {41 + $length}] [expr {44 + $length}]] Iu checksum
    list $size $type $data [expr {$checksum == [zlib crc32 "tEXt$data"]}]
} -result [list 2039 tEXt "Comment\x00Generated by a case" 1]

test plots-log-1 {a missing run log fails} -body {
    plotlib::log_path [file join [temporaryDirectory] no_run] sparam tt run.log
} -returnCodes error -match glob -result {*no run.log of sparam at tt*}

# ----------------------------------------------------------------------------
# S-parameter curves
# ----------------------------------------------------------------------------

test plots-sparam-1 {ideal lattice: both states equal, 0 dB at 5 GHz} -body {
    lassign [sparam_corners::curves [file join $cases ideal_lattice.log]] rows figures
    list [llength $rows] [format %.6f [sparam_corners::gain_at $rows 5]] \
         [expr {[sparam_corners::state_difference $rows] < 1e-9}]
} -result {91 0.000000 1}

test plots-sparam-2 {a state difference in Sdd11 is found in either order} -body {
    list [sparam_corners::state_difference {{1.0 5.0 5.0 -10.0 -10.5} {2.0 4.0 4.1 -12.0 -12.0}}] \
         [sparam_corners::state_difference {{2.0 4.0 4.1 -12.0 -12.0} {1.0 5.0 5.0 -10.5 -10.0}}]
} -result {0.5 0.5}

test plots-sparam-3 {S-parameters doubled are refused before any curve} -body {
    sparam_corners::curves [file join $cases doubled_lattice.log]
} -returnCodes error -match glob -result {*above 0 dB*}

# ----------------------------------------------------------------------------
# Phase difference over mismatch samples
# ----------------------------------------------------------------------------

test plots-mismatch-1 {three degrees at 5 GHz in the case log} -body {
    set errors [phase_mismatch::errors [file join $cases three_degrees.log]]
    format %.6f [lindex $errors [lsearch [sparam::grid] 5000]]
} -result 3.000000

test plots-mismatch-2 {mean, sigma, least and greatest at each point} -body {
    phase_mismatch::spread {{1.0 -2.0} {3.0 -4.0} {2.0 -3.0}}
} -result {{2.0 1.0 1.0 3.0} {-3.0 1.0 -4.0 -2.0}}

test plots-mismatch-3 {the worst is the same in both sample orders} -body {
    set curves {}
    foreach offset {0.01 -0.03 0.02} {
        lappend curves [lmap mhz [sparam::grid] {expr {$offset * $mhz / 1000.0}}]
    }
    set forward [phase_mismatch::worst [phase_mismatch::spread $curves] 2000 8000]
    set backward [phase_mismatch::worst [phase_mismatch::spread [lreverse $curves]] 2000 8000]
    list [format %.6f [lindex $forward 1 0]] [lindex $forward 1 1] \
         [expr {$forward eq $backward}]
} -result {0.240000 8000 1}

test plots-mismatch-4 {a sample folder count other than the one asked for fails} -body {
    set run [file join [temporaryDirectory] [pid]_run]
    file mkdir [file join $run spec sparam tt_sample_1] [file join $run spec sparam tt_sample_2]
    try {
        phase_mismatch::sample_logs $run 3
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*2 sample folders in*, not 3*}

test plots-mismatch-5 {one sample gives no sigma} -body {
    phase_mismatch::spread {{1.0 2.0}}
} -returnCodes error -match glob -result {*1 samples give no sigma*}

# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

test plots-noise-1 {named groups and the rest, at every corner} -body {
    set path [noise_post [full_shares]]
    try {
        set found [dict create]
        foreach corner $noise_shares::corners {
            dict set found $corner [noise_shares::read_post $path]
        }
        set bars [noise_shares::bars $found]
    } finally {
        file delete $path
    }
    list [llength $bars] [lindex $bars 0] [lindex $bars end]
} -result {14 {{"LNA input coils"} 7.000000 7.000000 7.000000 7.000000} {{"other devices"} 9.000000 9.000000 9.000000 9.000000}}

test plots-noise-2 {shares that do not make up the whole fail} -body {
    set shares [full_shares]
    dict set shares bench [expr {[dict get $shares bench] - 10.0}]
    set path [noise_post $shares]
    try {
        noise_shares::read_post $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*add up to 90.000%*}

test plots-noise-3 {a named group missing at a corner fails} -body {
    set shares [full_shares]
    dict unset shares lattice
    dict set shares bench [expr {[dict get $shares bench] + 7.0}]
    set path [noise_post $shares]
    try {
        set found [dict create]
        foreach corner $noise_shares::corners {
            dict set found $corner [noise_shares::read_post $path]
        }
        noise_shares::bars $found
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*no share of lattice at tt*}

test plots-noise-4 {a garbled share fails} -body {
    set shares [full_shares]
    dict set shares lattice 7.0x
    set path [noise_post $shares]
    try {
        noise_shares::read_post $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unparsed value '7.0x' of share_lattice_pct*}

# ----------------------------------------------------------------------------
# Noise figure across the band
# ----------------------------------------------------------------------------

# noise_band_ktr.txt holds sqrt(4 k 290 K 100 ohm) at every point, F = 2.
# noise_band_rising.txt holds that times f / 5 GHz, F = 1 + (f / 5 GHz)^2,
# 0.6446 dB at 2 GHz and 5.5145 dB at 8 GHz, crossing the other at 5 GHz.
# noise_band_garbled.txt is noise_band_ktr.txt with its 5 GHz line garbled.

test plots-band-1 {a density of 4 k 290 K 100 ohm reads 3.0103 dB at every point} -body {
    set rows [noise_band::read_band [file join $cases noise_band_ktr.txt]]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] \
         [lsort -unique [lmap row $rows {format %.4f [lindex $row 1]}]]
} -result {25 2.000 8.000 3.0103}

test plots-band-2 {the worse curve is the same in both state orders} -body {
    set flat   [noise_band::read_band [file join $cases noise_band_ktr.txt]]
    set rising [noise_band::read_band [file join $cases noise_band_rising.txt]]
    set forward  [noise_band::worse $flat $rising]
    set backward [noise_band::worse $rising $flat]
    list [band_points $rising] [band_points $forward] \
         [format %.4f [lindex [noise_band::worst $forward] 1]] [lindex [noise_band::worst $forward] 0] \
         [expr {$forward eq $backward}]
} -result {{0.6446 3.0103 5.5145} {3.0103 3.0103 5.5145} 5.5145 8.000 1}

test plots-band-3 {a run whose post logs agree gives the curve of every corner} -body {
    set run [noise_band_run [band_post]]
    try {
        set found {}
        foreach corner $noise_band::corners {
            set figures [noise_band::corner $run $corner]
            lappend found [format %.4f [dict get $figures centre]] [format %.4f [dict get $figures worst]]
        }
    } finally {
        file delete -force $run
    }
    lsort -unique $found
} -result {3.0103 5.5145}

test plots-band-4 {states swapped in the run give the same curve} -body {
    set run [noise_band_run [band_post] noise_band_rising.txt noise_band_ktr.txt]
    try {
        set figures [noise_band::corner $run slow_hot_bcs]
    } finally {
        file delete -force $run
    }
    band_points [dict get $figures rows]
} -result {3.0103 3.0103 5.5145}

test plots-band-5 {a missing state file is refused} -body {
    set run [noise_band_run [band_post] noise_band_ktr.txt noise_band_rising.txt {} noise_band_s1.txt]
    try {
        noise_band::corner $run slow_hot
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*no noise_band_s1.txt of noise at slow_hot*}

test plots-band-6 {a missing corner folder is refused} -body {
    set run [noise_band_run [band_post] noise_band_ktr.txt noise_band_rising.txt fast_hot]
    try {
        noise_band::corner $run fast_hot
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*no noise_band_s0.txt of noise at fast_hot*}

test plots-band-7 {a garbled line is refused} -body {
    noise_band::read_band [file join $cases noise_band_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 13 '5.0000000000e+09  1.2655247291x-09'*}

test plots-band-8 {a line with a third column is refused} -body {
    set path [scratch band_complex.txt " 2.0000000000e+09  1.0e-09  0.0 \n"]
    try {
        noise_band::read_band $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*unparsed line 1*}

test plots-band-9 {an empty file is refused} -body {
    set path [scratch band_empty.txt "\n"]
    try {
        noise_band::read_band $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*no points in*}

test plots-band-10 {a file on a 500 MHz grid is refused} -body {
    set lines {}
    foreach ghz {2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8} {
        lappend lines [format " %.10e  %.10e " [expr {$ghz * 1e9}] 1.2655247291e-09]
    }
    set path [scratch band_coarse.txt "[join $lines \n]\n"]
    try {
        noise_band::read_band $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*13 points in*, not the 25 of the bench's grid*}

test plots-band-11 {a file of 25 points off the bench's grid is refused} -body {
    set lines {}
    for {set index 0} {$index < 25} {incr index} {
        lappend lines [format " %.10e  %.10e " [expr {1e9 + 250e6 * $index}] 1.2655247291e-09]
    }
    set path [scratch band_shifted.txt "[join $lines \n]\n"]
    try {
        noise_band::read_band $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*point at 1000 MHz in*, not at 2000 MHz*}

test plots-band-12 {a worst point off the post log's nf_band_db is refused} -body {
    set run [noise_band_run [band_post 3.01029996 5.53]]
    try {
        noise_band::corner $run slow_hot
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*curve of slow_hot reads 5.5145 dB at its worst point, post log's nf_band_db 5.5300 dB*}

test plots-band-13 {a 5 GHz point off the post log's nf_db is refused} -body {
    set run [noise_band_run [band_post 2.99]]
    try {
        noise_band::corner $run tt
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*curve of tt reads 3.0103 dB at 5 GHz, post log's nf_db 2.9900 dB*}

test plots-band-14 {a post log without nf_band_db is refused} -body {
    set run [noise_band_run "nf_db = 3.01029996\n"]
    try {
        noise_band::corner $run tt
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*no nf_band_db in*}

test plots-band-15 {a garbled post log line is refused} -body {
    set run [noise_band_run "[band_post]noise: no log\n"]
    try {
        noise_band::corner $run tt
    } finally {
        file delete -force $run
    }
} -returnCodes error -match glob -result {*unparsed line 'noise: no log'*}

test plots-band-16 {a configuration without the band row is refused} -body {
    noise_band::limit [file join $cases characteristics.toml] $root
} -returnCodes error -match glob -result {*0 rows named noise_figure_band*}

# ----------------------------------------------------------------------------
# Switch trace
# ----------------------------------------------------------------------------

test plots-switch-1 {final values, flip and settling of the known log} -body {
    set path [switch_log]
    try {
        set trace [switch_plot::trace $path]
    } finally {
        file delete $path
    }
    list [lmap value [dict get $trace finals] {format %.3f $value}] \
         [format %.3f [dict get $trace figures flip_deg]] \
         [format %.3f [dict get $trace figures settle_err_deg]]
} -result {{-90.000 90.000 -90.000} 180.000 0.000}

test plots-switch-2 {distance from the final value, NaN across an edge} -body {
    set path [switch_log]
    try {
        set rows [dict get [switch_plot::trace $path] rows]
    } finally {
        file delete $path
    }
    set picked {}
    foreach row $rows {
        if {[lindex $row 0] in {4.500 5.000 5.500 6.500 20.500 21.500 22.000}} {
            lappend picked [lindex $row 0] [lindex $row 2]
        }
    }
    set picked
} -result {4.500 0.000000 5.000 NaN 5.500 10.000000 6.500 0.000000 20.500 -5.000000 21.500 0.000000 22.000 0.000000}

test plots-switch-3 {final points at the last window of each state} -body {
    set path [switch_log]
    try {
        switch_plot::final_points [switch_plot::trace $path]
    } finally {
        file delete $path
    }
} -result {{4.500 -90.000000} {19.500 90.000000} {34.500 -90.000000}}

test plots-switch-4 {a log with a window missing fails} -body {
    set path [switch_log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {tone_q_w40 = \S+\n} $text ""]
    close $channel
    try {
        switch_plot::trace $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*missing measure tone_q_w40*}

test plots-switch-5 {axis, edges and settling instants from the log} -body {
    set path [switch_log]
    try {
        set trace [switch_plot::trace $path]
    } finally {
        file delete $path
    }
    set traces [dict create tt $trace slow_cold $trace]
    set files  [dict create tt {trace tt.dat finals tt_finals.dat} \
        slow_cold {trace slow_cold.dat finals slow_cold_finals.dat}]
    set text [switch_plot::script $traces $files switch.png "known log"]
    set instants {}
    foreach {line instant} [regexp -all -inline -line {^set arrow \d+ from ([^,]+),} $text] {
        lappend instants $instant
    }
    list [regexp -line {^set xrange \[0:(\S+)\]$} $text -> end] $end $instants
} -result {1 35.0 {5.0 10.0 20.0 25.0}}

cleanupTests
