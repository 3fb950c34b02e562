# ============================================================================
# buffer_gain.tcl    Lowest Sdd21 of the buffer bench
# ============================================================================

source [file join [file dirname [info script]] sparam.tcl]

namespace eval buffer_gain {}

# Band grid, in the chain bench's steps
proc buffer_gain::grid {} {
    lassign $sparam::band low high
    set tags {}
    for {set mhz $low} {$mhz <= $high} {incr mhz $sparam::step_mhz} {
        lappend tags $mhz
    }
    return $tags
}

# Names the deck must print
proc buffer_gain::expected {} {
    set names {}
    foreach mhz [buffer_gain::grid] {
        lappend names buffer_s21_db_f$mhz
    }
    return $names
}

# Lowest gain over the band
# A passive reading above +6 dB means a wrong reference or source scale in
# the deck, since a follower cannot double its input.
proc buffer_gain::figures {values} {
    set measures [measlib::require $values [buffer_gain::expected]]
    set gains [dict values $measures]
    set highest [tcl::mathfunc::max {*}$gains]
    if {$highest > 6.0} {
        error "buffer_gain: Sdd21 of $highest dB is above 6 dB"
    }
    return [dict create buffer_s21_min_db [tcl::mathfunc::min {*}$gains]]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post buffer_gain buffer_gain::figures $argv
}
