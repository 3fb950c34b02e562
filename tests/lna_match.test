# ============================================================================
# lna_match.test    Known answers for the LNA match reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root meas lna_match.tcl]

# Log of the deck's measure lines, from a procedure of frequency in MHz
# that gives Sdd11 and Sdd21 in dB
proc match_log {command} {
    set text ""
    foreach mhz [sparam::grid] {
        lassign [{*}$command $mhz] match gain
        append text [format "s11_db_f%-6d = %.9e\n" $mhz $match]
        append text [format "s21_db_f%-6d = %.9e\n" $mhz $gain]
    }
    return $text
}

proc values_of_text {text} {
    set path [file join [temporaryDirectory] lna_match_[pid].log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set values [measlib::read_log $path]
    file delete $path
    return $values
}

proc figures_of {command} {
    return [lna_match::figures [values_of_text [match_log $command]]]
}

# Known input: a 50 ohm differential load on the 100 ohm source reflects
# -1/3, or -9.5424 dB, and a voltage gain of 2 reads 6.0206 dB.
proc resistive {mhz} {
    set reflection [expr {(50.0 - 100.0) / (50.0 + 100.0)}]
    return [list [expr {20.0 * log10(abs($reflection))}] [expr {20.0 * log10(2.0)}]]
}

# One bad frequency inside the band and worse ones just outside it
proc peaked {where mhz} {
    if {$mhz == $where} {
        return {-6.5 4.0}
    }
    if {$mhz == 1900 || $mhz == 8100} {
        return {-1.0 -3.0}
    }
    return {-12.0 8.0}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test lna-match-known-1 {50 ohm on the 100 ohm source reads -9.5424 dB} -body {
    set figures [figures_of resistive]
    list [format %.4f [dict get $figures s11_max_db]] [format %.4f [dict get $figures s21_min_db]]
} -result {-9.5424 6.0206}

test lna-match-known-2 {a factor of 2 in the reflection moves the figure by 6 dB} -body {
    set figures [figures_of resistive]
    set doubled [figures_of {apply {{mhz} {
        lassign [resistive $mhz] match gain
        list [expr {$match + 20.0 * log10(2.0)}] $gain
    }}}]
    format %.4f [expr {[dict get $doubled s11_max_db] - [dict get $figures s11_max_db]}]
} -result 6.0206

test lna-match-worst-1 {worst match and least gain at either band edge} -body {
    set low  [figures_of {peaked 2000}]
    set high [figures_of {peaked 8000}]
    list [dict get $low s11_max_db] [dict get $high s11_max_db] \
         [dict get $low s21_min_db] [dict get $high s21_min_db]
} -result {-6.5 -6.5 4.0 4.0}

test lna-match-band-1 {frequencies outside 2 to 8 GHz are not judged} -body {
    dict get [figures_of {peaked 5000}] s11_max_db
} -result -6.5

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test lna-match-missing-1 {a missing frequency fails} -body {
    set text [match_log resistive]
    regsub -line {^s11_db_f5000 .*$} $text "" text
    lna_match::figures [values_of_text $text]
} -returnCodes error -match glob -result {*missing measure s11_db_f5000*}

test lna-match-garbled-1 {a garbled value fails} -body {
    set text [match_log resistive]
    regsub -line {^(s21_db_f3000\s+=).*$} $text {\1 nan} text
    lna_match::figures [values_of_text $text]
} -returnCodes error -match glob -result {*unparsed value*}

test lna-match-twice-1 {a measure printed twice fails} -body {
    set text [match_log resistive]
    append text "s11_db_f4000 = -9.0\n"
    lna_match::figures [values_of_text $text]
} -returnCodes error -match glob -result {*printed 2 times*}

test lna-match-failed-1 {a failed measure fails the read} -body {
    set text [match_log resistive]
    append text " meas ac s11_db_f4000 find s11_db at=4.000000e+09 failed!\n"
    values_of_text $text
} -returnCodes error -match glob -result {*failed measure*}

test lna-match-active-1 {a reflection above 0 dB fails} -body {
    lna_match::figures [values_of_text [match_log {apply {{mhz} {
        expr {$mhz == 6000 ? {0.5 8.0} : {-12.0 8.0}}
    }}}]]
} -returnCodes error -match glob -result {*above 0 dB*}

test lna-match-empty-1 {an empty log fails} -body {
    lna_match::figures [values_of_text ""]
} -returnCodes error -match glob -result {*missing measure*}

test lna-match-nolog-1 {a missing log fails} -body {
    measlib::read_log [file join [temporaryDirectory] no_such_lna.log]
} -returnCodes error -match glob -result {*no log*}

cleanupTests
