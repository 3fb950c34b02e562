# ============================================================================
# measure.test    Known answers for the measurement scripts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root meas sparam.tcl]
source [file join $root meas noise.tcl]
source [file join $root meas switch.tcl]
source [file join $root meas stability.tcl]

# Log text helpers
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
proc values_of_text {text} {
    set path [file join [temporaryDirectory] case_[pid].log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set values [measlib::read_log $path]
    file delete $path
    return $values
}
proc case_values {name} {
    return [values_of_text [case_text $name]]
}
proc figure {figures name} {
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------------
# S-parameter figures
# ----------------------------------------------------------------------------

test sparam-ideal-1 {ideal lattice differs by exactly 180 degrees} -body {
    set figures [sparam::figures [case_values ideal_lattice.log]]
    list [expr {[figure $figures phase_err_deg] < 1e-6}] \
         [expr {abs([figure $figures gain_diff_db]) < 1e-9}] \
         [expr {abs([figure $figures s21_min_db]) < 1e-9}] \
         [expr {[figure $figures phase_err_wide_deg] < 1e-6}]
} -result {1 1 1 1}

test sparam-ideal-2 {ideal lattice reads its known phase at 5 GHz} -body {
    set measures [measlib::require [case_values ideal_lattice.log] {s21_deg_s0_f5000 s21_deg_s1_f5000}]
    list [format %.6f [dict get $measures s21_deg_s0_f5000]] [format %.6f [dict get $measures s21_deg_s1_f5000]]
} -result {-90.000000 90.000000}

test sparam-ideal-3 {known error of three degrees at 5 GHz} -body {
    set values [case_values three_degrees.log]
    list [format %.6f [sparam::phase_error_at $values 5000]] \
         [format %.6f [figure [sparam::figures $values] phase_err_deg]]
} -result {3.000000 3.000000}

test sparam-order-1 {swapped state order flips the sign} -body {
    set text [case_text three_degrees.log]
    set swapped [string map {_s0_ _s1_ _s1_ _s0_} $text]
    list [format %.6f [sparam::phase_error_at [values_of_text $text] 5000]] \
         [format %.6f [sparam::phase_error_at [values_of_text $swapped] 5000]]
} -result {3.000000 -3.000000}

test sparam-scale-1 {hand-computed mismatched lattice at 2 GHz} -body {
    # Za = j64, Zb = -j400 and 60 ohm terminations give |S21| = 27840 / 35483.4.
    set measures [measlib::require [case_values mismatched_lattice.log] {s21_db_s0_f2000}]
    expr {abs([dict get $measures s21_db_s0_f2000] - (-2.1071)) < 1e-3}
} -result 1

test sparam-scale-2 {S-parameters doubled are caught} -body {
    sparam::figures [case_values doubled_lattice.log]
} -returnCodes error -match glob -result {*above 0 dB*}

test sparam-scale-3 {doubled transmission misses the known answer} -body {
    set measures [measlib::require [case_values doubled_lattice.log] {s21_db_s0_f2000}]
    expr {abs([dict get $measures s21_db_s0_f2000] - (-2.1071)) < 1e-3}
} -result 0

test sparam-worst-1 {unequal errors give one worst value in both orders} -body {
    set first  [sparam::figures [case_values unequal_errors.log]]
    set second [sparam::figures [case_values unequal_errors_reversed.log]]
    list [format %.6f [figure $first phase_err_deg]]  [format %.6f [figure $second phase_err_deg]] \
         [format %.6f [figure $first gain_diff_db]]   [format %.6f [figure $second gain_diff_db]] \
         [format %.6f [figure $first s21_min_db]]     [format %.6f [figure $second s21_min_db]]
} -result {4.000000 4.000000 0.700000 0.700000 -0.700000 -0.700000}

test sparam-truncated-1 {truncated output fails} -body {
    set text [case_text ideal_lattice.log]
    sparam::figures [values_of_text [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match regexp -result {missing measure|unparsed value}

test sparam-twice-1 {a measure printed twice fails} -body {
    set text [case_text ideal_lattice.log]
    append text "s21_deg_s1_f5000    = 9.000000000e+01\n"
    sparam::figures [values_of_text $text]
} -returnCodes error -match glob -result {*printed 2 times*}

test sparam-radians-1 {a phase in radians is caught} -body {
    set text [string map {"phase_unit_deg      = 9.000000000e+01" "phase_unit_deg      = 1.570796327e+00"} \
        [case_text ideal_lattice.log]]
    sparam::figures [values_of_text $text]
} -returnCodes error -match glob -result {*not in degrees*}

test sparam-failed-1 {a failed measure fails the read} -body {
    set text [case_text ideal_lattice.log]
    append text " meas ac s21_db_s0_f1000 find s21_db at=1.000000e+09 failed!\n"
    values_of_text $text
} -returnCodes error -match glob -result {*failed measure*}

test sparam-garbled-1 {a garbled value fails} -body {
    set text [string map {"s21_db_s0_f3000     = 0.000000000e+00" "s21_db_s0_f3000     = nan"} \
        [case_text ideal_lattice.log]]
    sparam::figures [values_of_text $text]
} -returnCodes error -match glob -result {*unparsed value*}

test measlib-wrap-1 {wrap across the phase cut, both orders} -body {
    list [format %.3f [measlib::wrap_difference -1.5 179.0]] [format %.3f [measlib::wrap_difference 179.0 -1.5]]
} -result {-0.500 0.500}

test measlib-distance-1 {phase distance across the cut, both orders} -body {
    list [format %.3f [measlib::phase_distance 179.0 -179.0]] [format %.3f [measlib::phase_distance -179.0 179.0]]
} -result {-2.000 2.000}

test measlib-missing-1 {a missing log fails} -body {
    measlib::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no log*}

# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

# Added input noise of a matched pad of loss L at temperature T is 4 k T (L - 1) 100 ohm.
proc pad_values {loss kelvin} {
    set density [expr {4.0 * 1.380649e-23 * $kelvin * ($loss - 1.0) * 100.0}]
    set text ""
    foreach kind {inoise edge band} {
        append text [format "%s_v2_s0 = %.9e\n%s_v2_s1 = %.9e\n" $kind $density $kind $density]
    }
    return [values_of_text $text]
}

# Measure text of both states at 5 GHz, 8 GHz and the band's worst point,
# each given as a noise factor
proc factor_text {five_zero five_one edge_zero edge_one band_zero band_one} {
    set unit [expr {4.0 * 1.380649e-23 * 290.0 * 100.0}]
    set text ""
    foreach name {inoise_v2_s0 inoise_v2_s1 edge_v2_s0 edge_v2_s1 band_v2_s0 band_v2_s1} \
            factor [list $five_zero $five_one $edge_zero $edge_one $band_zero $band_one] {
        append text [format "%s = %.12e\n" $name [expr {($factor - 1.0) * $unit}]]
    }
    return $text
}

test noise-pad-1 {pad of loss 2 reads F = 2 at 290 K} -body {
    set figures [noise::figures [pad_values 2.0 290.0]]
    list [expr {abs(pow(10.0, [figure $figures nf_db] / 10.0) - 2.0) < 1e-6}] \
         [expr {abs(pow(10.0, [figure $figures nf_band_db] / 10.0) - 2.0) < 1e-6}]
} -result {1 1}

test noise-pad-2 {pad of loss 4 reads 1 + 3 x 358 / 290 at 85 C} -body {
    set figure [figure [noise::figures [pad_values 4.0 358.0]] nf_db]
    expr {abs(pow(10.0, $figure / 10.0) - (1.0 + 3.0 * 358.0 / 290.0)) < 1e-6}
} -result 1

test noise-worst-1 {worse state in both orders} -body {
    set first  [noise::figures [values_of_text [factor_text 2 4 2 4 2 4]]]
    set second [noise::figures [values_of_text [factor_text 4 2 4 2 4 2]]]
    list [format %.6f [figure $first nf_db]] [format %.6f [figure $second nf_db]]
} -result {6.020600 6.020600}

test noise-band-1 {band, edge and 5 GHz figures kept apart} -body {
    set figures [noise::figures [values_of_text [factor_text 2 2 4 3 5 4]]]
    list [format %.4f [figure $figures nf_db]] [format %.4f [figure $figures nf_edge_db]] \
         [format %.4f [figure $figures nf_band_db]]
} -result {3.0103 6.0206 6.9897}

test noise-band-2 {a band figure below one of its points fails} -body {
    noise::figures [values_of_text [factor_text 2 2 4 4 3 3]]
} -returnCodes error -match glob -result {*below a point of the band*}

test noise-missing-1 {one state missing fails} -body {
    noise::figures [values_of_text "inoise_v2_s0 = 1e-18\n"]
} -returnCodes error -match glob -result {*missing measure inoise_v2_s1*}

test noise-missing-2 {a missing band sweep fails} -body {
    set text [join [lrange [split [factor_text 2 2 2 2 2 2] \n] 0 3] \n]
    noise::figures [values_of_text $text]
} -returnCodes error -match glob -result {*missing measure band_v2_s0*}

# Noise shares from a log of device tables and its deck
# The deck has the LNA's core with its two feedback resistors and the
# buffer's sink, named as an extraction names them. At 5 GHz the feedback
# resistors give 3 and 4 nV/sqrt(Hz) and the sink 0, so the shares are
# exactly 36% and 64% of the 5 nV/sqrt(Hz) total. At 8 GHz the sink gives
# all of it. A suffix entry (_body) is a part and must not count.
proc share_folder {total_zero total_one} {
    set folder [file join [temporaryDirectory] shares_[pid]]
    file mkdir $folder
    file copy -force [file join $::cases noise_groups.sp] [file join $folder run.sp]
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* no cells"
    close $channel

    set text ""
    foreach state {0 1} total [list $total_zero $total_one] {
        append text "onoise_n.xnarvik.xlna.xcore.x1.nr1 = 3e-9\n"
        append text "onoise_n.xnarvik.xlna.xcore.x1.nr1_body = 3e-9\n"
        append text "onoise_n.xnarvik.xlna.xcore.x2.nr1 = 4e-9\n"
        append text "onoise_n.xnarvik.xbuffer.x7.nsg13_lv_nmos = 0\n"
        append text "onoise_spectrum = $total\n"
        append text "inoise_v2_s$state = [expr {$state ? 2e-18 : 1e-18}]\n"
        append text "onoise_n.xnarvik.xlna.xcore.x1.nr1 = 0\n"
        append text "onoise_n.xnarvik.xlna.xcore.x2.nr1 = 0\n"
        append text "onoise_n.xnarvik.xbuffer.x7.nsg13_lv_nmos = 5e-9\n"
        append text "onoise_spectrum = 5e-9\n"
        append text "edge_v2_s$state = [expr {$state ? 4e-18 : 3e-18}]\n"
    }
    foreach kind {band} {
        append text "band_v2_s0 = 3e-18\nband_v2_s1 = 4e-18\n"
    }
    set path [file join $folder run.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test noise-shares-1 {shares of the worse state add to 100% by group} -body {
    set path [share_folder 1 5e-9]
    try {
        set figures [noise::figures_with_shares $path [measlib::read_log $path]]
    } finally {
        file delete -force [file dirname $path]
    }
    list [format %.6f [figure $figures share_lna_rf_pct]] \
         [format %.6f [figure $figures share_buffer_sink_pct]] \
         [format %.6f [figure $figures edge_share_buffer_sink_pct]]
} -result {100.000000 0.000000 100.000000}

test noise-shares-2 {a device missing from the table fails} -body {
    set path [share_folder 5e-9 6e-9]
    try {
        noise::figures_with_shares $path [measlib::read_log $path]
    } finally {
        file delete -force [file dirname $path]
    }
} -returnCodes error -match glob -result {*adds up to*}

test noise-shares-3 {a table missing for a state fails} -body {
    set folder [file join [temporaryDirectory] shares_[pid]]
    file mkdir $folder
    set path [file join $folder run.log]
    set channel [open $path w]
    puts $channel "inoise_v2_s0 = 1e-18\ninoise_v2_s1 = 1e-18"
    close $channel
    try {
        noise::device_tables $path
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*no device noise table*}

test noise-shares-4 {a missing netlist fails} -body {
    set path [share_folder 1 5e-9]
    file delete [file join [file dirname $path] cells.spice]
    try {
        noise::figures_with_shares $path [measlib::read_log $path]
    } finally {
        file delete -force [file dirname $path]
    }
} -returnCodes error -match glob -result {*no netlist*}

# Groups by nets, on a schematic's names and an extraction's alike
proc group_map {} {
    return [noise::instance_map [list [file join $::cases noise_groups.sp]]]
}

test noise-groups-1 {both sides of a device count in one group} -body {
    set map [group_map]
    list [noise::group n.xnarvik.xbuffer.x7.nsg13_lv_nmos $map] \
         [noise::group n.xnarvik.xbuffer.xsinkn.nsg13_lv_nmos $map] \
         [noise::group r.xnarvik.xlattice.xcoil_s1.r1 $map] \
         [noise::group rstate $map]
} -result {buffer_sink buffer_sink lattice bench}

test noise-groups-2 {LNA devices by their nets, schematic and extracted} -body {
    set map [group_map]
    list [noise::group n.xnarvik.xlna.xcore.x3.nsg13_lv_nmos $map] \
         [noise::group n.xnarvik.xlna.xcore.xm1n.nsg13_lv_nmos $map] \
         [noise::group n.xnarvik.xlna.xcore.x4.nsg13_lv_nmos $map] \
         [noise::group n.xnarvik.xlna.xcore.x5.nsg13_lv_pmos $map] \
         [noise::group n.xnarvik.xlna.xcore.x6.nsg13_lv_pmos $map] \
         [noise::group n.xnarvik.xlna.xcore.x2.nr1 $map] \
         [noise::group r.xnarvik.xlna.xlgp.r1 $map] \
         [noise::group r.xnarvik.xlna.xlon.r1 $map]
} -result {lna_m1 lna_m1 lna_m2 lna_mb lna_mbc lna_rf lna_lg lna_lo}

test noise-groups-3 {buffer resistors by their nets} -body {
    set map [group_map]
    list [noise::group n.xnarvik.xbuffer.x8.nr1 $map] \
         [noise::group n.xnarvik.xbuffer.x9.nr1 $map] \
         [noise::group n.xnarvik.xbuffer.x10.nsg13_lv_nmos $map]
} -result {buffer_term buffer_load buffer_follow}

# The pad deck runs in ngspice, so the bench's own way of taking the noise is
# held to the same known answer. A missing ngspice fails these cases.
proc pad_run {celsius} {
    set folder [file join [temporaryDirectory] pad_[pid]_$celsius]
    file mkdir $folder
    set channel [open [file join $::cases pad_noise.sp] r]
    set deck [read $channel]
    close $channel
    set deck [string map [list "\n.control" "\n.temp $celsius\n.control"] $deck]
    set channel [open [file join $folder pad.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder pad.log]
    try {
        exec ngspice -b [file join $folder pad.sp] > $log 2>@1
        set figures [noise::figures [measlib::read_log $log]]
    } finally {
        file delete -force $folder
    }
    return [expr {pow(10.0, [dict get $figures nf_db] / 10.0)}]
}

test noise-pad-ngspice-1 {ngspice pad of loss 2 reads F = 2 at 290 K} -body {
    expr {abs([pad_run 16.85] - 2.0) < 1e-4}
} -result 1

test noise-pad-ngspice-2 {ngspice pad of loss 2 reads 1 + 358 / 290 at 85 C} -body {
    expr {abs([pad_run 85] - (1.0 + 358.15 / 290.0)) < 1e-4}
} -result 1

# ----------------------------------------------------------------------------
# Switch transient
# ----------------------------------------------------------------------------

# Window phases: state 0 at 30 degrees, state 1 at 210, and one late window
# off by a given amount, by default 1.5 degrees at the rising edge's first
# judged window. The windows are the script's, from 1 ns every 0.5 ns.
proc switch_text {rise fall {late 1.5} {late_ns 10.0}} {
    set text [format "state_rise_s = %s\nstate_fall_s = %s\nsupply_power_w = 0.0343\n" $rise $fall]
    for {set window 0} {$window < $switch::count} {incr window} {
        set start [expr {$switch::first_ns + $switch::step_ns * $window}]
        set phase 30.0
        if {$start >= $rise * 1e9 - 1e-6 && $start < $fall * 1e9 - 1e-6} {
            set phase 210.0
        }
        if {abs($start - $late_ns) < 1e-6} {
            set phase [expr {$phase + $late}]
        }
        set radians [expr {$phase * acos(-1.0) / 180.0}]
        append text [format "tone_i_w%d = %.9e\ntone_q_w%d = %.9e\n" \
            $window [expr {cos($radians)}] $window [expr {-sin($radians)}]]
    }
    return $text
}

# Deck's value of a .param, in seconds
proc deck_param {text name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)n\\s*\$" $text -> value]} {
        error "no .param $name in nanoseconds"
    }
    return [expr {$value * 1e-9}]
}

test switch-known-1 {known flip, settling and power} -body {
    set figures [switch::figures [values_of_text [switch_text 5e-9 20e-9]]]
    list [format %.6f [figure $figures flip_deg]] [format %.6f [figure $figures settle_err_deg]] \
         [format %.3f [figure $figures power_mw]]
} -result {180.000000 1.500000 34.300}

test switch-sign-1 {late window on either side gives one settling error} -body {
    set first  [switch::figures [values_of_text [switch_text 5e-9 20e-9 1.5]]]
    set second [switch::figures [values_of_text [switch_text 5e-9 20e-9 -1.5]]]
    list [format %.6f [figure $first settle_err_deg]] [format %.6f [figure $second settle_err_deg]]
} -result {1.500000 1.500000}

test switch-edges-1 {swapped edges fail} -body {
    switch::figures [values_of_text [switch_text 20e-9 5e-9]]
} -returnCodes error -match glob -result {*do not fit*}

test switch-truncated-1 {truncated transient fails} -body {
    set text [switch_text 5e-9 20e-9]
    switch::figures [values_of_text [string range $text 0 [expr {[string length $text] / 3}]]]
} -returnCodes error -match regexp -result {missing measure|unparsed value}

test switch-power-1 {power of the wrong sign fails} -body {
    set text [string map {"supply_power_w = 0.0343" "supply_power_w = -0.0343"} [switch_text 5e-9 20e-9]]
    switch::figures [values_of_text $text]
} -returnCodes error -match glob -result {*not drawn*}

test switch-window-1 {settling judged from 5 ns after each edge, not before} -body {
    set figures {}
    foreach late_ns {9.5 10.0 24.5 25.0} {
        set values [values_of_text [switch_text 5e-9 20e-9 1.5 $late_ns]]
        lappend figures [format %.6f [figure [switch::figures $values] settle_err_deg]]
    }
    set figures
} -result {0.000000 1.500000 0.000000 1.500000}

test switch-final-1 {final values from the last window before the fall and at the end} -body {
    set figures {}
    foreach late_ns {19.0 34.0} {
        set values [values_of_text [switch_text 5e-9 20e-9 -2.5 $late_ns]]
        lappend figures [format %.6f [figure [switch::figures $values] settle_err_deg]]
    }
    set figures
} -result {2.500000 2.500000}

test switch-tail-1 {a fall with less than 5 ns of record after it fails} -body {
    switch::figures [values_of_text [switch_text 5e-9 30.5e-9]]
} -returnCodes error -match glob -result {*do not fit*}

test switch-deck-1 {deck's edges, record, power interval and windows agree with the script} -body {
    set channel [open [file join $root bench switch.sp] r]
    set deck [read $channel]
    close $channel
    set rise [deck_param $deck rise_at]
    set fall [deck_param $deck fall_at]
    set stop [deck_param $deck stop_at]
    regexp -line {^\s*while window < (\d+)\s*$} $deck -> windows
    regexp -line {^\s*let start\s*=\s*(\S+)n \+ (\S+)n \* window\s*$} $deck -> first step
    regexp -line {^\s*let finish\s*=\s*start \+ (\S+)n\s*$} $deck -> width
    regexp -line {^\s*tran\s+\S+\s+(\S+)n\s} $deck -> record
    regexp -line {^\s*let state_rise_s\s*=\s*(\S+)n\s*$} $deck -> printed_rise
    regexp -line {^\s*let state_fall_s\s*=\s*(\S+)n\s*$} $deck -> printed_fall
    regexp -line {^\s*meas tran supply_power_w avg supply_power from=(\S+)n to=(\S+)n\s*$} $deck -> power_from power_to
    set end [expr {$switch::first_ns + $switch::step_ns * ($switch::count - 1) + $switch::width_ns}]
    list [expr {$windows == $switch::count}] [expr {$first == $switch::first_ns}] \
         [expr {$step == $switch::step_ns}] [expr {$width == $switch::width_ns}] \
         [expr {abs($record - $end) < 1e-9 && abs($stop * 1e9 - $end) < 1e-9}] \
         [expr {abs($printed_rise * 1e-9 - $rise) < 1e-15 && abs($printed_fall * 1e-9 - $fall) < 1e-15}] \
         [expr {$power_from > 0 && $power_to * 1e-9 <= $rise + 1e-15}] \
         [format %.3f [expr {($fall - $rise) * 1e9}]] [format %.3f [expr {($stop - $fall) * 1e9}]]
} -result {1 1 1 1 1 1 1 15.000 15.000}

# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

# Forty-seven points from 0.1 to 20 GHz with dips at two points.
proc stability_text {dips {count 47} {skip -1}} {
    set text ""
    for {set point 0} {$point < $count} {incr point} {
        if {$point == $skip} {
            continue
        }
        set frequency [expr {0.1e9 * pow(200.0, double($point) / ($count - 1))}]
        set factor 3.0
        set delta 0.2
        if {[dict exists $dips $point]} {
            lassign [dict get $dips $point] factor delta
        }
        append text [format "stab_freq_i%d = %.9e\nk_dm_i%d = %.9e\ndelta_dm_i%d = %.9e\nk_cm_i%d = %.9e\ndelta_cm_i%d = %.9e\n" \
            $point $frequency $point $factor $point $delta $point 5.0 $point 0.1]
        append text [format "buffer_k_dm_i%d = %.9e\nbuffer_delta_dm_i%d = %.9e\nbuffer_k_cm_i%d = %.9e\nbuffer_delta_cm_i%d = %.9e\n" \
            $point 4.0 $point 0.3 $point [expr {$point == 7 ? 0.8 : 6.0}] $point 0.2]
    }
    return $text
}

test stability-worst-1 {unequal dips give one worst value in both orders} -body {
    set first  [stability::figures [values_of_text [stability_text {3 {1.2 0.6} 40 {1.5 0.9}}]]]
    set second [stability::figures [values_of_text [stability_text {3 {1.5 0.9} 40 {1.2 0.6}}]]]
    list [figure $first k_min] [figure $second k_min] [figure $first delta_max] [figure $second delta_max]
} -result {1.2 1.2 0.9 0.9}

test stability-buffer-1 {the buffer's figures are its own} -body {
    set figures [stability::figures [values_of_text [stability_text {3 {1.2 0.6}}]]]
    list [figure $figures k_min] [figure $figures buffer_k_min] \
         [figure $figures k_cm_min] [figure $figures buffer_k_cm_min]
} -result {1.2 4.0 5.0 0.8}

test stability-buffer-2 {a missing buffer point fails} -body {
    set text [string map {"buffer_k_cm_i9 = " "buffer_k_cm_x9 = "} [stability_text {}]]
    stability::figures [values_of_text $text]
} -returnCodes error -match glob -result {*missing measure buffer_k_cm_i9*}

test stability-gap-1 {a missing sweep point fails} -body {
    stability::figures [values_of_text [stability_text {} 47 20]]
} -returnCodes error -match glob -result {*beyond a gap*}

test stability-span-1 {a short sweep fails} -body {
    stability::figures [values_of_text [stability_text {} 30]]
} -returnCodes error -match glob -result {*fewer than*}

# ----------------------------------------------------------------------------
# Start-up and supply step
# ----------------------------------------------------------------------------

source [file join $root meas startup.tcl]

# Every node ramps to 0.5 V by sample 9, steps by 10 mV, and the node named
# in overshoots passes its new value by the given millivolts at 20 ns.
proc startup_text {overshoots {drop {}}} {
    set text ""
    foreach node $startup::nodes {
        if {$node ne $drop} {
            append text "start_op_$node = 0.5\n"
        }
        for {set sample 0} {$sample < 150} {incr sample} {
            if {$sample < 9} {
                set value [expr {0.5 * ($sample + 1) / 10.0}]
            } elseif {$sample < 50} {
                set value 0.5
            } else {
                set value 0.51
                if {$sample == 60 && [dict exists $overshoots $node]} {
                    set value [expr {0.51 + [dict get $overshoots $node] / 1000.0}]
                }
            }
            append text [format "start_%s_t%d = %.9e\n" $node $sample $value]
        }
    }
    return $text
}

test startup-known-1 {known settling, end point and overshoot} -body {
    set figures [startup::figures [values_of_text [startup_text {vbs 1.0}]]]
    list [format %.3f [figure $figures startup_settle_us]] [format %.6f [figure $figures startup_error_pct]] \
         [format %.3f [figure $figures step_overshoot_pct]]
} -result {1.000 0.000000 10.000}

test startup-worst-1 {unequal overshoots give one worst value in both orders} -body {
    set first  [startup::figures [values_of_text [startup_text {vbp 2.0 src 0.5}]]]
    set second [startup::figures [values_of_text [startup_text {vbp 0.5 src 2.0}]]]
    list [format %.3f [figure $first step_overshoot_pct]] [format %.3f [figure $second step_overshoot_pct]]
} -result {20.000 20.000}

test startup-missing-1 {a missing operating point fails} -body {
    startup::figures [values_of_text [startup_text {} vcas]]
} -returnCodes error -match glob -result {*missing measure start_op_vcas*}

test startup-truncated-1 {truncated start-up fails} -body {
    set text [startup_text {}]
    startup::figures [values_of_text [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match regexp -result {missing measure|unparsed value}

cleanupTests
