# ============================================================================
# noise.tcl    Noise figure from input-referred noise
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval noise {
    variable boltzmann  1.380649e-23
    variable reference  290.0
    variable source_ohm 100.0
}

# Noise factor from added input noise
# The bench's source and load resistors are noiseless, so the input-referred
# density is the chain's added noise, in V^2/Hz across the 100 ohm source.
proc noise::factor {added_v2} {
    variable boltzmann
    variable reference
    variable source_ohm
    if {$added_v2 < 0} {
        error "noise: negative input noise $added_v2"
    }
    return [expr {1.0 + $added_v2 / (4.0 * $boltzmann * $reference * $source_ohm)}]
}

# Figures from the measures
proc noise::figures {values} {
    set measures [measlib::require $values {inoise_v2_s0 inoise_v2_s1}]
    set figures [dict create]
    set worst {}
    foreach state {0 1} {
        set factor [noise::factor [dict get $measures inoise_v2_s$state]]
        set figure [expr {10.0 * log10($factor)}]
        dict set figures nf_db_s$state $figure
        lappend worst $figure
    }
    dict set figures nf_db [tcl::mathfunc::max {*}$worst]
    return $figures
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post noise noise::figures $argv
}
