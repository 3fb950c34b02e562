# ============================================================================
# stability.tcl    Rollett K and delta of the LNA and buffer
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval stability {
    variable lowest_hz  0.1e9
    variable highest_hz 20e9
    variable least      40
}

# Sweep points the deck printed
# The deck chooses its own grid, so the points are counted from the log and
# must run from index 0 without a gap.
proc stability::points {values} {
    variable least
    set count 0
    while {[dict exists $values stab_freq_i$count]} {
        incr count
    }
    foreach name [dict keys $values stab_freq_i*] {
        regexp {^stab_freq_i([0-9]+)$} $name -> index
        if {![info exists index] || $index >= $count} {
            error "stability: sweep point $name lies beyond a gap"
        }
        unset index
    }
    if {$count < $least} {
        error "stability: $count sweep points, fewer than $least"
    }
    return $count
}

# Figures from the measures
# The LNA's names carry no prefix and the buffer's carry buffer_, and each
# block's figures carry the same prefix.
proc stability::figures {values {blocks {"" buffer_}}} {
    variable lowest_hz
    variable highest_hz
    set count [stability::points $values]
    set names {}
    for {set point 0} {$point < $count} {incr point} {
        lappend names stab_freq_i$point
        foreach block $blocks {
            foreach quantity {k_dm delta_dm k_cm delta_cm} {
                lappend names ${block}${quantity}_i$point
            }
        }
    }
    set measures [measlib::require $values $names]

    # span of the sweep
    set first [dict get $measures stab_freq_i0]
    set last  [dict get $measures stab_freq_i[expr {$count - 1}]]
    if {$first > $lowest_hz * 1.001 || $last < $highest_hz * 0.999} {
        error "stability: sweep runs from $first to $last Hz, short of 0.1 to 20 GHz"
    }

    set figures [dict create]
    foreach block $blocks {
        foreach mode {dm cm} {
            set factors {}
            set deltas  {}
            for {set point 0} {$point < $count} {incr point} {
                lappend factors [dict get $measures ${block}k_${mode}_i$point]
                lappend deltas  [dict get $measures ${block}delta_${mode}_i$point]
            }
            set suffix [expr {$mode eq "dm" ? "" : "_cm"}]
            dict set figures ${block}k${suffix}_min     [tcl::mathfunc::min {*}$factors]
            dict set figures ${block}delta${suffix}_max [tcl::mathfunc::max {*}$deltas]
        }
    }
    return $figures
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post stability stability::figures $argv
}
