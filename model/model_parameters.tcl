# ============================================================================
# model_parameters.tcl    Model parameters from the model bench's block runs
# ============================================================================

source [file join [file dirname [info script]] .. meas lattice_equations.tcl]
source [file join [file dirname [info script]] model_runs.tcl]

namespace eval model_parameters {
    variable pi [expr {acos(-1.0)}]

    # core terminals, in the order the core deck writes them
    variable terminals {ap an bp bn s1a s1b s2a s2b x1a x1b x2a x2b}

    # arms: name, A port, B port, A-end island, B-end island, series arm
    variable arms {
        s1 ap bp s1a s1b 1
        s2 an bn s2a s2b 1
        x1 ap bn x1a x1b 0
        x2 an bp x2a x2b 0
    }

    # four-port tables: name, ports in node order
    variable ports [dict create \
        lattice {ap an bp bn} \
        lna     {inp inn outp outn} \
        buffer  {inp inn outp outn}]
}

# ----------------------------------------------------------------------------
# Admittance matrices
# ----------------------------------------------------------------------------

# Admittance matrices from tables with one driven terminal each
# A held source reads the current that leaves the block into it, so the
# block's admittance is Y(held, driven) = -i(v_held) for a 1 V drive. Returns
# a list of {frequency matrix}, where matrix is a dict keyed "row,column".
proc model_parameters::admittance {folder prefix names} {
    set vectors {}
    foreach name $names {
        lappend vectors "i(v$name)"
    }
    set grid {}
    set matrices {}
    foreach driven $names {
        set rows [model_runs::read_table [file join $folder ${prefix}_$driven.txt] frequency $vectors]
        if {$grid eq ""} {
            foreach row $rows {
                lappend grid [lindex $row 0]
                lappend matrices [dict create]
            }
        }
        if {[llength $rows] != [llength $grid]} {
            error "model_parameters: ${prefix}_$driven.txt has [llength $rows] rows, not [llength $grid]"
        }
        set index 0
        foreach row $rows {
            if {abs([lindex $row 0] - [lindex $grid $index]) > 1e-6 * [lindex $grid $index]} {
                error "model_parameters: ${prefix}_$driven.txt is on another frequency grid"
            }
            set matrix [lindex $matrices $index]
            foreach held $names value [lrange $row 1 end] {
                dict set matrix $held,$driven [lattice::scale $value -1.0]
            }
            lset matrices $index $matrix
            incr index
        }
        set self [dict get [lindex $matrices 0] $driven,$driven]
        if {[lattice::magnitude $self] == 0.0} {
            error "model_parameters: ${prefix}_$driven.txt shows no current at the driven terminal"
        }
    }
    set result {}
    foreach frequency $grid matrix $matrices {
        lappend result [list $frequency $matrix]
    }
    return $result
}

# Element between two terminals, as G and C
proc model_parameters::element {matrix first second omega} {
    lassign [lattice::scale [dict get $matrix $first,$second] -1.0] g b
    return [list $g [expr {$b / $omega}]]
}

# Shunt of one terminal to ground, as G and C
# The driven terminal's own current less what it sends into every held one.
proc model_parameters::shunt {matrix terminal names omega} {
    set total [lattice::complex 0.0]
    foreach held $names {
        set total [lattice::add $total [dict get $matrix $held,$terminal]]
    }
    lassign $total g b
    return [list $g [expr {$b / $omega}]]
}

# ----------------------------------------------------------------------------
# Core elements
# ----------------------------------------------------------------------------

# Switches, islands and the core's own ports, each arm and state
# Returns a dict with keys "switch ARM END STATE", "island ARM END STATE" and
# "core_port PORT STATE", each {G C}.
proc model_parameters::core_elements {folder} {
    variable pi
    variable terminals
    variable arms
    set elements [dict create]
    foreach state {0 1} {
        lassign [lindex [admittance $folder core_s$state $terminals] 0] frequency matrix
        set omega [expr {2.0 * $pi * $frequency}]
        foreach {arm port_a port_b island_a island_b series} $arms {
            foreach end {0 1} port [list $port_a $port_b] island [list $island_a $island_b] {
                dict set elements "switch $arm $end $state" [element $matrix $island $port $omega]
                dict set elements "island $arm $end $state" [shunt $matrix $island $terminals $omega]
            }
        }
        foreach port {ap an bp bn} {
            dict set elements "core_port $port $state" [shunt $matrix $port $terminals $omega]
        }
    }
    return $elements
}

# ----------------------------------------------------------------------------
# Arms
# ----------------------------------------------------------------------------

# Chain matrix of one arm, as the model builds it
# Switch, island, coil with its oxide, island, switch. The coil is the ladder
# of models/coil.sp, with 5 fF of oxide for each nH at each end.
proc model_parameters::arm_matrix {elements arm state henry extra omega} {
    set matrix [lattice::series_matrix [lattice::complex 0.0]]
    set oxide  [expr {$henry * 5.0e-6}]
    foreach end {0 1} {
        lassign [dict get $elements "switch $arm $end $state"] g c
        set switch [lattice::divide [lattice::complex 1.0] [lattice::complex $g [expr {$omega * $c}]]]
        lassign [dict get $elements "island $arm $end $state"] g c
        set island [lattice::complex $g [expr {$omega * ($c + $extra)}]]
        set oxide_y [lattice::complex 0.0 [expr {$omega * $oxide}]]
        if {$end == 0} {
            set steps [list [lattice::series_matrix $switch] [lattice::shunt_matrix $island] \
                            [lattice::shunt_matrix $oxide_y] \
                            [lattice::series_matrix [lattice::coil_impedance $henry 12.0 5.0e9 $omega]]]
        } else {
            set steps [list [lattice::shunt_matrix $oxide_y] [lattice::shunt_matrix $island] \
                            [lattice::series_matrix $switch]]
        }
        foreach step $steps {
            set matrix [lattice::chain $matrix $step]
        }
    }
    return $matrix
}

# Transfer admittance of each arm, both states, from the lattice tables
# No other path joins an arm's two ports, so -Y(B port, A port) is the arm's
# own 1/B. Returns a dict "ARM STATE" -> list of {frequency {re im}}.
proc model_parameters::arm_transfers {tables} {
    variable arms
    set transfers [dict create]
    foreach state {0 1} {
        foreach {arm port_a port_b island_a island_b series} $arms {
            set points {}
            foreach entry [dict get $tables $state] {
                lassign $entry frequency matrix
                lappend points [list $frequency [lattice::scale [dict get $matrix $port_b,$port_a] -1.0]]
            }
            dict set transfers "$arm $state" $points
        }
    }
    return $transfers
}

# Relative misfit of one arm's transfer admittance, both states
proc model_parameters::arm_residuals {elements arm points henry extra} {
    variable pi
    set residuals {}
    foreach state {0 1} {
        foreach point [dict get $points "$arm $state"] {
            lassign $point frequency measured
            set omega  [expr {2.0 * $pi * $frequency}]
            set matrix [arm_matrix $elements $arm $state $henry $extra $omega]
            set model  [lattice::divide [lattice::complex 1.0] [lindex $matrix 1]]
            set error  [lattice::divide [lattice::subtract $model $measured] $measured]
            lappend residuals {*}$error
        }
    }
    return $residuals
}

# Coil inductance and extra island capacitance of one arm
# Gauss-Newton on the relative misfit of the arm's transfer admittance in
# both states over the whole grid, in units of nH and fF. The start is the
# on state's reactance at the grid's middle, less nothing, so no value is
# assumed. The extra capacitance holds the wiring and any island load that
# the core alone does not show.
proc model_parameters::fit_arm {elements points arm} {
    variable pi
    variable arms
    set series [lindex $arms [expr {[lsearch -exact $arms $arm] + 5}]]
    set on_state [expr {$series ? 0 : 1}]
    set middle [lindex [dict get $points "$arm $on_state"] [expr {[llength [dict get $points "$arm $on_state"]] / 2}]]
    lassign $middle frequency measured
    set impedance [lattice::divide [lattice::complex 1.0] $measured]
    set henry [expr {[lindex $impedance 1] / (2.0 * $pi * $frequency)}]
    if {$henry <= 0.0} {
        error "model_parameters: arm $arm shows no inductive on state"
    }
    set parameters [list [expr {$henry * 1e9}] 0.0]

    for {set iteration 0} {$iteration < 30} {incr iteration} {
        lassign $parameters nh ff
        set base [arm_residuals $elements $arm $points [expr {$nh * 1e-9}] [expr {$ff * 1e-15}]]
        set columns {}
        foreach index {0 1} step {1e-4 1e-2} {
            set moved $parameters
            lset moved $index [expr {[lindex $parameters $index] + $step}]
            lassign $moved mnh mff
            set shifted [arm_residuals $elements $arm $points [expr {$mnh * 1e-9}] [expr {$mff * 1e-15}]]
            set column {}
            foreach a $shifted b $base {
                lappend column [expr {($a - $b) / $step}]
            }
            lappend columns $column
        }
        # normal equations of two unknowns
        lassign $columns first second
        set a11 0.0; set a12 0.0; set a22 0.0; set g1 0.0; set g2 0.0
        foreach j1 $first j2 $second r $base {
            set a11 [expr {$a11 + $j1 * $j1}]
            set a12 [expr {$a12 + $j1 * $j2}]
            set a22 [expr {$a22 + $j2 * $j2}]
            set g1  [expr {$g1 - $j1 * $r}]
            set g2  [expr {$g2 - $j2 * $r}]
        }
        set determinant [expr {$a11 * $a22 - $a12 * $a12}]
        if {$determinant == 0.0} {
            error "model_parameters: the fit of arm $arm is singular"
        }
        set step_nh [expr {($a22 * $g1 - $a12 * $g2) / $determinant}]
        set step_ff [expr {($a11 * $g2 - $a12 * $g1) / $determinant}]
        set parameters [list [expr {$nh + $step_nh}] [expr {$ff + $step_ff}]]
        if {abs($step_nh) < 1e-7 && abs($step_ff) < 1e-5} {
            break
        }
    }
    if {$iteration >= 30} {
        error "model_parameters: the fit of arm $arm did not settle in 30 steps"
    }
    lassign $parameters nh ff
    set residuals [arm_residuals $elements $arm $points [expr {$nh * 1e-9}] [expr {$ff * 1e-15}]]
    set worst 0.0
    foreach {re im} $residuals {
        set worst [expr {max($worst, hypot($re, $im))}]
    }
    return [dict create henry [expr {$nh * 1e-9}] extra [expr {$ff * 1e-15}] misfit $worst]
}

# Port capacitance that the arms do not explain, each port and state
# The lattice block's own current at a driven port, less the fitted arms'
# share, is that port's load: the core's drains and plates and the wiring of
# ip/lattice.sp. G is its mean and C its least-squares slope over the grid.
proc model_parameters::port_loads {tables elements fits} {
    variable pi
    variable arms
    set loads [dict create]
    foreach state {0 1} {
        foreach port {ap an bp bn} {
            set sum_g 0.0; set sum_wb 0.0; set sum_ww 0.0; set count 0
            foreach entry [dict get $tables $state] {
                lassign $entry frequency matrix
                set omega [expr {2.0 * $pi * $frequency}]
                set load [dict get $matrix $port,$port]
                foreach {arm port_a port_b island_a island_b series} $arms {
                    if {$port ne $port_a && $port ne $port_b} {
                        continue
                    }
                    set fit [dict get $fits $arm]
                    lassign [arm_matrix $elements $arm $state [dict get $fit henry] [dict get $fit extra] $omega] a b c d
                    set own [expr {$port eq $port_a ? [lattice::divide $d $b] : [lattice::divide $a $b]}]
                    set load [lattice::subtract $load $own]
                }
                lassign $load g b
                set sum_g  [expr {$sum_g + $g}]
                set sum_wb [expr {$sum_wb + $omega * $b}]
                set sum_ww [expr {$sum_ww + $omega * $omega}]
                incr count
            }
            dict set loads "$port $state" [list [expr {$sum_g / $count}] [expr {$sum_wb / $sum_ww}]]
        }
    }
    return $loads
}

# ----------------------------------------------------------------------------
# Other runs
# ----------------------------------------------------------------------------

# Latency of both edges from the lattice transient
# The output phasor in one-period windows, stepped by a tenth of a period, is
# projected on its value just before each edge. The latency is the time from
# the STATE pin's mid-swing to the projection's zero crossing, where the
# lattice passes through zero gain on its way to the other sign.
proc model_parameters::latency {path tone_hz vdd} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {$header ne {time output state_pin}} {
        error "model_parameters: $path has header '[lindex $lines 0]'"
    }
    set times {}; set outputs {}; set pins {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "model_parameters: $path has a row of [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "model_parameters: unparsed field '$field' in $path"
            }
        }
        lassign $fields time output pin
        lappend times $time; lappend outputs $output; lappend pins $pin
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set period [expr {1.0 / $tone_hz}]
    set per_window [expr {round($period / $step)}]
    if {abs($per_window * $step - $period) > 1e-3 * $period} {
        error "model_parameters: the transient step does not divide the tone's period"
    }

    # STATE pin mid-swing crossings
    set edges {}
    set half [expr {$vdd / 2.0}]
    for {set k 1} {$k < [llength $pins]} {incr k} {
        set before [lindex $pins [expr {$k - 1}]]
        set after  [lindex $pins $k]
        if {($before - $half) * ($after - $half) < 0.0} {
            set fraction [expr {($half - $before) / ($after - $before)}]
            lappend edges [expr {[lindex $times [expr {$k - 1}]] + $fraction * $step}]
        }
    }
    if {[llength $edges] != 2} {
        error "model_parameters: $path shows [llength $edges] STATE edges, not 2"
    }

    # phasor of each window
    set omega [expr {2.0 * acos(-1.0) * $tone_hz}]
    set stride [expr {max(1, $per_window / 10)}]
    set centres {}; set phasors {}
    for {set start 0} {$start + $per_window < [llength $times]} {incr start $stride} {
        set in_phase 0.0; set quadrature 0.0
        for {set k $start} {$k < $start + $per_window} {incr k} {
            set t [lindex $times $k]
            set v [lindex $outputs $k]
            set in_phase   [expr {$in_phase   + $v * cos($omega * $t)}]
            set quadrature [expr {$quadrature + $v * sin($omega * $t)}]
        }
        lappend centres [expr {[lindex $times $start] + $period / 2.0}]
        lappend phasors [list $in_phase $quadrature]
    }

    # zero crossing of the projection after each edge
    set latencies {}
    foreach edge $edges {
        set reference {}
        foreach centre $centres phasor $phasors {
            if {$centre + $period / 2.0 <= $edge} {
                set reference $phasor
            }
        }
        if {$reference eq ""} {
            error "model_parameters: no window before the edge at $edge s"
        }
        lassign $reference reference_i reference_q
        set previous {}
        set crossing {}
        foreach centre $centres phasor $phasors {
            if {$centre < $edge} {
                continue
            }
            lassign $phasor i q
            set projection [expr {$i * $reference_i + $q * $reference_q}]
            if {$previous ne "" && [lindex $previous 1] > 0.0 && $projection <= 0.0} {
                lassign $previous last_centre last_projection
                set fraction [expr {$last_projection / ($last_projection - $projection)}]
                set crossing [expr {$last_centre + $fraction * ($centre - $last_centre)}]
                break
            }
            set previous [list $centre $projection]
        }
        if {$crossing eq ""} {
            error "model_parameters: the output does not turn after the edge at $edge s"
        }
        lappend latencies [expr {$crossing - $edge}]
    }
    return $latencies
}

# Chain Sdd21 and Sdd11 on transistors, each state
# Returns a dict "STATE" -> list of {frequency sdd21 sdd11}.
proc model_parameters::chain {folder} {
    set result [dict create]
    foreach state {0 1} {
        set rows [model_runs::read_table [file join $folder chain_s$state.txt] frequency {sdd21 sdd11}]
        dict set result $state $rows
    }
    return $result
}

# Chain Sdd21 on transistors in standby, each state
# Returns a dict "STATE" -> list of {frequency sdd21}.
proc model_parameters::standby_chain {folder} {
    set result [dict create]
    foreach state {0 1} {
        set rows [model_runs::read_table [file join $folder chain_standby_s$state.txt] frequency {sdd21}]
        dict set result $state $rows
    }
    return $result
}

# Value of a two-terminal element line of a deck, with SPICE's suffixes
proc model_parameters::deck_value {deck name} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $name] && [llength $fields] == 4} {
            return [spice_number [lindex $fields 3]]
        }
    }
    error "model_parameters: $deck has no element $name"
}

# A small suffix divides, so 80f reads as exactly the double nearest 80e-15.
proc model_parameters::spice_number {text} {
    set multiples {t 1e12 g 1e9 meg 1e6 k 1e3}
    set fractions {m 1e3 u 1e6 n 1e9 p 1e12 f 1e15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        error "model_parameters: '$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    if {[dict exists $multiples $suffix]} {
        return [expr {$number * [dict get $multiples $suffix]}]
    }
    return [expr {$number / [dict get $fractions $suffix]}]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

proc model_parameters::write {path header values} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    foreach line $values {
        puts $channel $line
    }
    close $channel
}
