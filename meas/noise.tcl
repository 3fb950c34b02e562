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

# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

# Device densities of each state from the log
# The deck prints every output noise entry of a state ahead of that state's
# inoise_v2 line. Entries are densities in V/sqrt(Hz). An entry whose name is
# another entry's name plus a suffix (_flicker, _body) is a part of it.
proc noise::device_tables {path} {
    if {![file readable $path]} {
        error "noise: no log at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set tables  [dict create]
    set entries [dict create]
    set total   ""
    foreach line $lines {
        if {[regexp {^\s*onoise_spectrum\s*=\s*(\S+)\s*$} $line -> value]} {
            set total $value
        } elseif {[regexp {^\s*onoise_(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![dict exists $entries $name]} {
                dict set entries $name $value
            }
        } elseif {[regexp {^\s*inoise_v2_s([01])\s*=} $line -> state]} {
            if {[dict size $entries] == 0 || $total eq ""} {
                error "noise: no device noise table ahead of state $state"
            }
            dict set tables $state [list $total [noise::totals $entries]]
            set entries [dict create]
            set total   ""
        }
    }
    foreach state {0 1} {
        if {![dict exists $tables $state]} {
            error "noise: no device noise table for state $state"
        }
    }
    return $tables
}

# Device totals of one table
proc noise::totals {entries} {
    set totals [dict create]
    dict for {name value} $entries {
        if {![string is double -strict $value]} {
            error "noise: unparsed noise entry $name = '$value'"
        }
        if {[regexp {^(.*)_[a-z0-9]+$} $name -> parent] && [dict exists $entries $parent]} {
            continue
        }
        dict set totals $name [expr {double($value)}]
    }
    return $totals
}

# Share group of one device
# Devices of the LNA and the buffer are grouped by instance with the side
# letter dropped, so both sides count together. Every other block is one
# group, and devices outside the chain are the bench's.
proc noise::group {name} {
    set path [lrange [split $name .] 1 end]
    if {[lindex $path 0] ne "xnarvik"} {
        return bench
    }
    set block [string range [lindex $path 1] 1 end]
    if {$block in {lna buffer}} {
        set device [regsub {[pn]$} [string range [lindex $path 2] 1 end] ""]
        return ${block}_$device
    }
    return $block
}

# Shares of the output noise, in percent, by group
# The squares of the device densities must add up to the square of the
# total, or a device was missed and the shares are not printed.
proc noise::shares {total totals} {
    set sum 0.0
    set groups [dict create]
    dict for {name density} $totals {
        set power [expr {$density * $density}]
        set sum [expr {$sum + $power}]
        set group [noise::group $name]
        if {![dict exists $groups $group]} {
            dict set groups $group 0.0
        }
        dict set groups $group [expr {[dict get $groups $group] + $power}]
    }
    set total_power [expr {double($total) * double($total)}]
    if {$total_power <= 0.0 || abs($sum / $total_power - 1.0) > 1e-3} {
        error "noise: device noise adds up to [expr {$sum / $total_power}] of the total"
    }
    set shares [dict create]
    foreach group [lsort [dict keys $groups]] {
        dict set shares $group [expr {100.0 * [dict get $groups $group] / $total_power}]
    }
    return $shares
}

# Figures with the shares of the worse state
proc noise::figures_with_shares {path values} {
    set figures [noise::figures $values]
    set worse [expr {[dict get $figures nf_db_s1] > [dict get $figures nf_db_s0]}]
    lassign [dict get [noise::device_tables $path] $worse] total totals
    dict for {group share} [noise::shares $total $totals] {
        dict set figures share_${group}_pct $share
    }
    return $figures
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set path [measlib::log_path $argv]
    measlib::post noise [list noise::figures_with_shares $path] $argv
}
