# ============================================================================
# stage.tcl    Stage budget of the chain and its gain flatness
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval stage {
    variable start_mhz 2000
    variable step_mhz  100
    variable stop_mhz  8000
    # stages in chain order, each the differential voltage at its output
    # boundary over that at its input boundary
    variable stages    {input_network lna_core output_coil lattice buffer}
    # frequencies of the stage budget
    variable points    {2000 5000 8000}
    # the source term and the five stages must add up to the chain's Sdd21
    variable sum_tolerance_db 1e-3
}

# Frequency grid of the deck
proc stage::grid {} {
    variable start_mhz
    variable step_mhz
    variable stop_mhz
    return [measlib::grid $start_mhz $stop_mhz $step_mhz]
}

# Names the deck must print
proc stage::expected {} {
    variable stages
    set names {}
    foreach state {0 1} {
        foreach mhz [stage::grid] {
            foreach quantity [list source {*}$stages s21] {
                lappend names ${quantity}_db_s${state}_f${mhz}
            }
        }
    }
    return $names
}

# Figures from the measures
proc stage::figures {values} {
    variable stages
    variable points
    variable sum_tolerance_db
    set measures [measlib::require $values [stage::expected]]

    # every stage in the chain
    # The boundaries telescope, so a stage that does not add up with the
    # others to Sdd21 means a probe or a name printed wrong.
    foreach state {0 1} {
        foreach mhz [stage::grid] {
            set total [dict get $measures source_db_s${state}_f$mhz]
            foreach name $stages {
                set total [expr {$total + [dict get $measures ${name}_db_s${state}_f$mhz]}]
            }
            set chain [dict get $measures s21_db_s${state}_f$mhz]
            if {abs($total - $chain) > $sum_tolerance_db} {
                error [format "stage: stages add up to %.6f dB against Sdd21 of %.6f dB, state %d, %d MHz" \
                    $total $chain $state $mhz]
            }
        }
    }

    # flatness of each state over the band
    set flatness [dict create]
    foreach state {0 1} {
        set gains {}
        foreach mhz [stage::grid] {
            lappend gains [dict get $measures s21_db_s${state}_f$mhz]
        }
        set low  [tcl::mathfunc::min {*}$gains]
        set high [tcl::mathfunc::max {*}$gains]
        dict set flatness $state [list [expr {$high - $low}] $low $high]
    }

    # worse state: the wider spread, state 0 on a tie
    set worse 0
    if {[lindex [dict get $flatness 1] 0] > [lindex [dict get $flatness 0] 0]} {
        set worse 1
    }
    lassign [dict get $flatness $worse] spread low high

    set figures [dict create \
        gain_flatness_db    $spread \
        s21_min_db          $low \
        s21_max_db          $high \
        gain_flatness_s0_db [lindex [dict get $flatness 0] 0] \
        gain_flatness_s1_db [lindex [dict get $flatness 1] 0]]

    # stage budget at the band's ends and middle
    foreach state {0 1} {
        foreach name $stages {
            foreach mhz $points {
                dict set figures stage_${name}_s${state}_f${mhz}_db \
                    [dict get $measures ${name}_db_s${state}_f$mhz]
            }
        }
        foreach mhz $points {
            dict set figures stage_source_s${state}_f${mhz}_db \
                [dict get $measures source_db_s${state}_f$mhz]
        }
        foreach mhz $points {
            dict set figures s21_s${state}_f${mhz}_db \
                [dict get $measures s21_db_s${state}_f$mhz]
        }
    }
    return $figures
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measlib::post stage stage::figures $argv
}
