# ============================================================================
# lna_match.tcl    Worst input match and least gain of the LNA
# ============================================================================

# The deck prints Sdd11 and Sdd21 on the sparam bench's grid, so the grid
# and the band come from meas/sparam.tcl.
source [file join [file dirname [info script]] sparam.tcl]

namespace eval lna_match {}

# Names the deck must print
proc lna_match::expected {} {
    set names {}
    foreach mhz [sparam::grid] {
        lappend names s11_db_f$mhz s21_db_f$mhz
    }
    return $names
}

# Figures from the measures
proc lna_match::figures {values} {
    set measures [measlib::require $values [lna_match::expected]]
    lassign $sparam::band low high

    set matches {}
    set gains   {}
    foreach mhz [sparam::grid] {
        set match [dict get $measures s11_db_f$mhz]

        # passive input reflection
        # A reflection above 0 dB means a wrong source scale in the deck, or
        # an input that oscillates.
        if {$match > 0.0} {
            error "lna_match: Sdd11 of $match dB at $mhz MHz is above 0 dB"
        }
        if {$mhz >= $low && $mhz <= $high} {
            lappend matches $match
            lappend gains [dict get $measures s21_db_f$mhz]
        }
    }

    return [dict create \
        s11_max_db [tcl::mathfunc::max {*}$matches] \
        s21_min_db [tcl::mathfunc::min {*}$gains]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post lna_match lna_match::figures $argv
}
