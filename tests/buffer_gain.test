# ============================================================================
# buffer_gain.test    Buffer gain deck and its reader against known answers
# ============================================================================

# The deck's own control block runs in ngspice with ideal wires for the
# buffer, so its Sdd21 has a closed form: 2 Z / (80 + Z) with Z the 50 ohm
# load beside the 80 fF pad. A missing ngspice fails these cases.

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root meas buffer_gain.tcl]

# Log text helpers
proc values_of_text {text} {
    set path [file join [temporaryDirectory] buffer_gain_[pid].log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    try {
        return [measlib::read_log $path]
    } finally {
        file delete $path
    }
}

# A log of the band with one value at every point but those in `special`
proc band_log {flat {special {}}} {
    set text ""
    foreach mhz [buffer_gain::grid] {
        set value $flat
        if {[dict exists $special $mhz]} {
            set value [dict get $special $mhz]
        }
        append text [format "%-24s= %.9e\n" buffer_s21_db_f$mhz $value]
    }
    return $text
}

# Closed-form Sdd21 of the ideal deck in dB
# The ideal wire puts the lattice port's 100 fF and the 80 fF pad on one
# node, so with Z = 50 / (1 + j b) and b = 2 pi f 50 ohm 180 fF, 2 Z / (80 +
# Z) is 100 / (130 + 80 j b).
proc ideal_db {hz} {
    set b [expr {2.0 * acos(-1.0) * $hz * 50.0 * 180e-15}]
    return [expr {20.0 * log10(100.0 / hypot(130.0, 80.0 * $b))}]
}

# One run of the deck with ideal wires for the buffer and an idle bias cell
proc ideal_run {} {
    set folder [file join [temporaryDirectory] buffer_gain_[pid]]
    file mkdir $folder
    set channel [open [file join $::root bench buffer_gain.sp] r]
    set deck [read $channel]
    close $channel
    set ideal [join {
        ".param vdd=1.2"
        ".subckt buffer INP INN OUTP OUTN VBS VFOLLOW VDD VSS"
        "RWIREP INP OUTP 1e-6"
        "RWIREN INN OUTN 1e-6"
        ".ends buffer"
        ".subckt bias IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD VSS"
        "RIDLE IBIAS VSS 1k"
        ".ends bias"
    } \n]
    set deck [string map [list ".include ../ip/buffer_core.sp" "" ".include ../ip/buffer.sp" $ideal ".include ../ip/bias.sp" ""] $deck]
    if {[string first "RWIREP" $deck] < 0} {
        error "buffer_gain.test: the deck no longer includes ../ip/buffer.sp"
    }
    set channel [open [file join $folder ideal.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder ideal.log]
    try {
        exec ngspice -b [file join $folder ideal.sp] > $log 2>@1
        set values [measlib::read_log $log]
    } finally {
        file delete -force $folder
    }
    return $values
}

# ----------------------------------------------------------------------------
# Deck against the closed form
# ----------------------------------------------------------------------------

set ideal [ideal_run]

test buffer-gain-ideal-1 {ideal deck reads its closed form at 2, 5 and 8 GHz} -body {
    set measures [measlib::require $ideal {buffer_s21_db_f2000 buffer_s21_db_f5000 buffer_s21_db_f8000}]
    set errors {}
    foreach mhz {2000 5000 8000} {
        lappend errors [expr {abs([dict get $measures buffer_s21_db_f$mhz] - [ideal_db [expr {$mhz * 1e6}]]) < 1e-3}]
    }
    set errors
} -result {1 1 1}

# A deck without the factor 2 reads 6.02 dB lower, and a swapped output sign
# reads near zero output.
test buffer-gain-ideal-2 {lowest Sdd21 of the ideal deck is -2.603 dB at 8 GHz} -body {
    set figure [dict get [buffer_gain::figures $ideal] buffer_s21_min_db]
    list [format %.3f [ideal_db 8e9]] [expr {abs($figure - [ideal_db 8e9]) < 1e-3}]
} -result {-2.603 1}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test buffer-gain-worst-1 {one lowest value in both orders} -body {
    set first  [buffer_gain::figures [values_of_text [band_log -2.0 {2000 -3.5 8000 -2.5}]]]
    set second [buffer_gain::figures [values_of_text [band_log -2.0 {2000 -2.5 8000 -3.5}]]]
    list [format %.6f [dict get $first buffer_s21_min_db]] [format %.6f [dict get $second buffer_s21_min_db]]
} -result {-3.500000 -3.500000}

test buffer-gain-worst-2 {a gain above 0 dB is kept as it reads} -body {
    set figures [buffer_gain::figures [values_of_text [band_log 1.25 {5000 0.75}]]]
    format %.6f [dict get $figures buffer_s21_min_db]
} -result {0.750000}

test buffer-gain-missing-1 {a missing grid point fails} -body {
    set text [band_log -2.0]
    regsub -line {^buffer_s21_db_f5000 .*$} $text "" text
    buffer_gain::figures [values_of_text $text]
} -returnCodes error -match glob -result {*missing measure buffer_s21_db_f5000*}

test buffer-gain-twice-1 {a point printed twice fails} -body {
    set text [band_log -2.0]
    append text "buffer_s21_db_f5000     = -2.000000000e+00\n"
    buffer_gain::figures [values_of_text $text]
} -returnCodes error -match glob -result {*printed 2 times*}

test buffer-gain-garbled-1 {a garbled value fails} -body {
    set text [string map {"-2.000000000e+00" "nan"} [band_log -2.0]]
    buffer_gain::figures [values_of_text $text]
} -returnCodes error -match glob -result {*unparsed value*}

test buffer-gain-failed-1 {a failed measure fails the read} -body {
    set text [band_log -2.0]
    append text " meas ac buffer_s21_db_f8000 find s21_db at=8.000000e+09 failed!\n"
    values_of_text $text
} -returnCodes error -match glob -result {*failed measure*}

test buffer-gain-scale-1 {a gain above 6 dB is caught as a wrong reference} -body {
    buffer_gain::figures [values_of_text [band_log 7.0]]
} -returnCodes error -match glob -result {*above 6 dB*}

test buffer-gain-empty-1 {an empty log fails} -body {
    buffer_gain::figures [values_of_text ""]
} -returnCodes error -match glob -result {*missing measure*}

test buffer-gain-nolog-1 {a missing log fails the post script} -body {
    exec tclsh [file join $root meas buffer_gain.tcl] [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {*no log at*}

cleanupTests
