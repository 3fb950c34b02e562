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
# nf_db is at 5 GHz, nf_edge_db at 8 GHz and nf_band_db the worst point of
# the 2 to 8 GHz sweep, each the worse of the two states.
proc noise::figures {values} {
    set names {}
    foreach kind {inoise edge band} {
        foreach state {0 1} {
            lappend names ${kind}_v2_s$state
        }
    }
    set measures [measlib::require $values $names]
    set figures [dict create]
    foreach kind {inoise edge band} figure {nf_db nf_edge_db nf_band_db} {
        set worst {}
        foreach state {0 1} {
            set factor [noise::factor [dict get $measures ${kind}_v2_s$state]]
            set value  [expr {10.0 * log10($factor)}]
            dict set figures ${figure}_s$state $value
            lappend worst $value
        }
        dict set figures $figure [tcl::mathfunc::max {*}$worst]
    }
    if {[dict get $figures nf_band_db] < [dict get $figures nf_edge_db] - 1e-6 ||
        [dict get $figures nf_band_db] < [dict get $figures nf_db] - 1e-6} {
        error "noise: band figure [dict get $figures nf_band_db] dB is below a point of the band"
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

# Device densities of each run from the log
# The deck prints every output noise entry of a one-point run ahead of that
# run's inoise_v2 (5 GHz) or edge_v2 (8 GHz) line. Entries are densities in
# V/sqrt(Hz). An entry whose name is another entry's name plus a suffix
# (_flicker, _body) is a part of it. Tables are keyed by frequency and state.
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
        } elseif {[regexp {^\s*(inoise|edge)_v2_s([01])\s*=} $line -> kind state]} {
            set key [expr {$kind eq "inoise" ? 5 : 8}]/$state
            if {[dict size $entries] == 0 || $total eq ""} {
                error "noise: no device noise table ahead of state $state at $key GHz"
            }
            dict set tables $key [list $total [noise::totals $entries]]
            set entries [dict create]
            set total   ""
        }
    }
    foreach key {5/0 5/1 8/0 8/1} {
        if {![dict exists $tables $key]} {
            error "noise: no device noise table for state [lindex [split $key /] 1] at [lindex [split $key /] 0] GHz"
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

# ----------------------------------------------------------------------------
# Instances of the run's deck
# ----------------------------------------------------------------------------

# Subcircuits of the deck and of the cells file beside it
# An extracted block names its devices X0, X1 and so on, so a device is
# grouped by the nets that it connects and by its parent subcircuit, which
# read the same on a schematic and on an extraction.
proc noise::read_subcircuits {paths} {
    set definitions [dict create]
    set top {}
    foreach path $paths {
        if {![file readable $path]} {
            error "noise: no netlist at $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set text [regsub -all {\n\+} $text " "]

        set current ""
        foreach line [split $text \n] {
            set line [string tolower [string trim $line]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0} {
                            lappend ports $word
                        }
                    }
                    dict set definitions $current [dict create ports $ports instances {}]
                }
                .ends {
                    set current ""
                }
                x* {
                    set plain {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend plain $word
                    }
                    set instance [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
                    if {$current eq ""} {
                        lappend top $instance
                    } else {
                        dict with definitions $current {
                            lappend instances $instance
                        }
                    }
                }
            }
        }
    }
    return [list $definitions $top]
}

# Every instance path of the deck, with its model, nets and parent
# Nets are the parent's own names. Subcircuits of the deck are entered, and
# the kit's devices are leaves.
proc noise::instance_map {paths} {
    lassign [noise::read_subcircuits $paths] definitions top
    set map [dict create]
    foreach instance $top {
        noise::enter_instance $definitions "" "" $instance map
    }
    if {[dict size $map] == 0} {
        error "noise: no instances in [join $paths {, }]"
    }
    return $map
}

proc noise::enter_instance {definitions prefix parent instance map_name} {
    upvar 1 $map_name map
    lassign $instance name nets model
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    dict set map $path [list $model $nets $parent]
    if {[dict exists $definitions $model]} {
        foreach child [dict get $definitions $model instances] {
            noise::enter_instance $definitions $path $model $child map
        }
    }
}

# Nearest mapped instance of a noise entry
# An entry reads TYPE.PATH.LEAF, as n.xnarvik.xlna.xcore.xm1p.nsg13_lv_nmos,
# and the longest path that the map holds is its device.
proc noise::owner {name map} {
    set parts [lrange [split [string tolower $name] .] 1 end]
    for {set last [expr {[llength $parts] - 1}]} {$last >= 0} {incr last -1} {
        set path [join [lrange $parts 0 $last] .]
        if {[dict exists $map $path]} {
            return [concat [list $path] [dict get $map $path]]
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

# Share group of one device
# Devices of the LNA and the buffer are grouped by what they connect, both
# sides together. Every other block is one group, and devices outside the
# chain are the bench's.
proc noise::group {name map} {
    set owner [noise::owner $name $map]
    if {$owner eq ""} {
        return bench
    }
    lassign $owner path model nets parent
    set block [lindex [split $path .] 1]
    switch -- $parent {
        lna          {return [noise::lna_group [lindex [split $path .] end] $model]}
        lna_core     {return [noise::lna_core_group $model $nets]}
        buffer       {return [noise::buffer_top_group $model $nets]}
        buffer_core  {return [noise::buffer_group $model $nets]}
    }
    switch -glob -- $block {
        "" {return bench}
        xlattice {return lattice}
        xbias {return bias}
        xlna {return lna}
        xbuffer {return buffer}
    }
    return [string range $block 1 end]
}

# Coils of the level above the LNA's core
proc noise::lna_group {instance model} {
    if {$model eq "coil"} {
        switch -glob -- $instance {
            xlg*    {return lna_lg}
            xlf*    {return lna_lf}
            default {return lna_lo}
        }
    }
    return lna
}

proc noise::touches {nets names} {
    foreach net $nets {
        if {$net in $names} {
            return 1
        }
    }
    return 0
}

# Devices of the LNA's core, by their nets
proc noise::lna_core_group {model nets} {
    switch -- $model {
        sg13_lv_nmos {
            set gate [lindex $nets 1]
            if {$gate in {gatep gaten}} {
                return lna_m1
            }
            if {$gate eq "vcas"} {
                return lna_m2
            }
        }
        sg13_lv_pmos {
            if {[noise::touches $nets {drainp drainn}]} {
                return lna_mb
            }
            if {[noise::touches $nets {casp casn}]} {
                return lna_mbc
            }
        }
        rppd {
            if {[noise::touches $nets {gatep gaten}]} {
                return lna_rf
            }
        }
        cap_cmim {
            if {[noise::touches $nets {inp inn}]} {
                return lna_cin
            }
            if {[noise::touches $nets {outp outn}]} {
                return lna_cout
            }
        }
    }
    return lna
}

# Coils of the level above the buffer's core
proc noise::buffer_top_group {model nets} {
    if {$model eq "coil"} {
        return buffer_link
    }
    return [noise::buffer_group $model $nets]
}

# Devices of the buffer, by their nets
proc noise::buffer_group {model nets} {
    switch -- $model {
        sg13_lv_nmos {
            if {[noise::touches $nets {vdd}]} {
                return buffer_follow
            }
            if {[lindex $nets 1] in {sinkgatep sinkgaten}} {
                return buffer_sink
            }
        }
        rppd {
            if {[noise::touches $nets {inp inn}]} {
                return buffer_term
            }
            if {[noise::touches $nets {sinkgatep sinkgaten}]} {
                return buffer_sinkbias
            }
            if {[noise::touches $nets {gatep gaten}]} {
                return buffer_bias
            }
            if {[noise::touches $nets {sourcep sourcen}]} {
                return buffer_load
            }
        }
        cap_cmim {
            if {[noise::touches $nets {sinkgatep sinkgaten}]} {
                return buffer_cross
            }
            if {[noise::touches $nets {outp outn}]} {
                return buffer_outcap
            }
            if {[noise::touches $nets {gatep gaten}]} {
                return buffer_couple
            }
        }
    }
    return buffer
}

# Shares of the output noise, in percent, by group
# The squares of the device densities must add up to the square of the
# total, or a device was missed and the shares are not printed.
proc noise::shares {total totals map} {
    set sum 0.0
    set groups [dict create]
    dict for {name density} $totals {
        set power [expr {$density * $density}]
        set sum [expr {$sum + $power}]
        set group [noise::group $name $map]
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

# Figures with the shares of the worse state at 5 and at 8 GHz
# The deck's netlist is run.sp with cells.spice beside the log.
proc noise::figures_with_shares {path values} {
    set figures [noise::figures $values]
    set folder  [file dirname $path]
    set map     [noise::instance_map [list [file join $folder run.sp] [file join $folder cells.spice]]]
    set tables  [noise::device_tables $path]
    foreach frequency {5 8} figure {nf_db nf_edge_db} prefix {share edge_share} {
        set worse [expr {[dict get $figures ${figure}_s1] > [dict get $figures ${figure}_s0]}]
        lassign [dict get $tables $frequency/$worse] total totals
        dict for {group share} [noise::shares $total $totals $map] {
            dict set figures ${prefix}_${group}_pct $share
        }
    }
    return $figures
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set path [measlib::log_path $argv]
    measlib::post noise [list noise::figures_with_shares $path] $argv
}
