# ============================================================================
# characteristics_table.tcl    Electrical-characteristics table of the datasheet
# ============================================================================

# Usage: tclsh doc/characteristics_table.tcl CONFIG VALUES_CSV MISMATCH_CSV SAMPLES FILE
# CONFIG is the sign-off configuration, VALUES_CSV the spec/values.csv of a
# whole `signoff run` of it, and MISMATCH_CSV the values.csv of the mismatch
# run with SAMPLES samples. The list-table replaces the lines between the
# characteristics markers of FILE.

source [file join [file dirname [info script]] .. meas tables.tcl]
source [file join [file dirname [info script]] mismatch_stats.tcl]

namespace eval characteristics {
    variable locked  {tt slow_hot slow_hot_bcs slow_cold fast_cold}
    variable own     {fast_hot}
    variable benches {sparam noise switch stability startup model standby_supply standby linearity}
    variable begin   ".. characteristics-start"
    variable end     ".. characteristics-end"

    # figures of the model, alone or against the chain with the drawn core
    variable model_figures {
        model.dphi_err_deg   {model and extracted blocks}
        model.gain_err_db    {model and extracted blocks}
        model.phase_err_deg  {model}
        model.standby_gain_err_db {model and extracted blocks}
    }

    variable words {
        sparam.phase_err_deg            {Phase difference less 180, 2 to 8 GHz}
        sparam.gain_diff_db             {Gain difference between states, 2 to 8 GHz}
        sparam.s21_min_db               {Gain, lowest Sdd21 of either state, 2 to 8 GHz}
        sparam.s11_max_db               {Input match, highest Sdd11 of either state, 2 to 8 GHz}
        sparam.phase_err_wide_deg       {Phase difference less 180, 1 to 10 GHz}
        noise.nf_db                     {Noise figure at 5 GHz, worse state}
        noise.nf_band_db                {Noise figure, worst from 2 to 8 GHz, worse state}
        switch.settle_err_deg           {Phase settling error from 5 ns after a state edge}
        switch.power_mw                 {Supply power, bench current included}
        switch.flip_deg                 {Output phase step across a state edge at 5 GHz}
        stability.k_min                 {LNA Rollett K, differential, 0.1 to 20 GHz}
        stability.delta_max             {LNA delta, differential, 0.1 to 20 GHz}
        stability.k_cm_min              {LNA Rollett K, common mode, 0.1 to 20 GHz}
        stability.delta_cm_max          {LNA delta, common mode, 0.1 to 20 GHz}
        stability.buffer_k_min          {Buffer Rollett K, differential, 0.1 to 20 GHz}
        stability.buffer_delta_max      {Buffer delta, differential, 0.1 to 20 GHz}
        stability.buffer_k_cm_min       {Buffer Rollett K, common mode, 0.1 to 20 GHz}
        stability.buffer_delta_cm_max   {Buffer delta, common mode, 0.1 to 20 GHz}
        startup.startup_settle_us       {Start-up time to within 2% of the operating point}
        startup.startup_error_pct       {Operating-point error after start-up}
        startup.step_overshoot_pct      {Bias overshoot after a 50 mV supply step}
        model.dphi_err_deg              {Model against transistors, phase difference at 5 GHz}
        model.gain_err_db               {Model against transistors, Sdd21 at 2, 5 and 8 GHz}
        model.phase_err_deg             {Model phase difference less 180, 2 to 8 GHz}
        model.standby_gain_err_db       {Model against transistors, standby Sdd21 at 2, 5 and 8 GHz}
        standby_supply.standby_current_ua {Supply current in standby, bench current aside}
        standby.standby_isolation_db    {Sdd21 in standby, worse state, 2 to 8 GHz}
        standby.wake_up_ns              {Wake-up, every judged node within 1% of its active value}
        standby.wake_tone_gain_err_db   {Gain from the woken nodes against the active state's, 5 GHz}
        standby.wake_tone_phase_err_deg {Phase from the woken nodes against the active state's, 5 GHz}
        linearity.p1db_dbm              {Input 1 dB compression point at 5 GHz}
        linearity.iip3_dbm              {Input third-order intercept, 5.0 and 5.1 GHz}
    }
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Value of one TOML key: a string, a number, a boolean or a list of strings
proc characteristics::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [string map {\\" \" \\\\ \\} $value]
    }
    if {[regexp {^\[([^\]]*)\]\s*(#.*)?$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"]*)"$} $item -> name]} {
                error "characteristics: unparsed list item '$item' at $where"
            }
            lappend items $name
        }
        return $items
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} {
        return [expr {$value eq "true"}]
    }
    if {[regexp {^([-+0-9.eE]+)\s*(#.*)?$} $text -> value] && [string is double -strict $value]} {
        return $value
    }
    if {[regexp {^\{.*\}\s*(#.*)?$} $text]} {
        return $text
    }
    error "characteristics: unparsed value '$text' at $where"
}

# Rows and corner names of a configuration and the files it includes
# Include paths are taken from the project's root, as signoff takes them.
proc characteristics::read_config {path root} {
    set rows    {}
    set corners {}
    set section ""
    set number  0
    foreach line [split [tables::read_file $path] \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*(\w+)\s*\]\]} $line -> name]} {
            set section $name
            if {$section eq "spec"} {
                lappend rows [dict create]
            } elseif {$section eq "corner"} {
                lappend corners ""
            }
            continue
        }
        if {[regexp {^\[} $line]} {
            set section other
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            if {$section in {"" spec corner}} {
                error "characteristics: unparsed line '$line' at $where"
            }
            continue
        }
        if {$section eq ""} {
            if {$key eq "include"} {
                lassign [characteristics::read_config \
                    [file join $root [characteristics::toml_value $text $where]] $root] more_rows more_corners
                lappend rows {*}$more_rows
                lappend corners {*}$more_corners
            }
        } elseif {$section eq "spec"} {
            set row [lindex $rows end]
            dict set row $key [characteristics::toml_value $text $where]
            lset rows end $row
        } elseif {$section eq "corner" && $key eq "name"} {
            lset corners end [characteristics::toml_value $text $where]
        }
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "characteristics: a row of $path has no name or no figure"
        }
    }
    return [list $rows $corners]
}

# Limit words of a row
proc characteristics::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [format %g [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [format %g [dict get $row max]]"
    }
    if {[llength $parts] == 0} {
        error "characteristics: row [dict get $row name] has no limit"
    }
    return [join $parts ", "]
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Values of a values.csv by row and place, with the unit of each row
proc characteristics::read_values {path corners} {
    if {![file readable $path]} {
        error "characteristics: no values at $path"
    }
    set found [dict create]
    foreach record [tables::csv_records $path] {
        foreach column {row where value unit} {
            if {![dict exists $record $column]} {
                error "characteristics: $path has no $column column"
            }
        }
        dict with record {}
        if {![string is double -strict $value]} {
            error "characteristics: unparsed value '$value' of $row at $where"
        }
        if {$where ni $corners && ![regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
            error "characteristics: unknown place '$where' of $row"
        }
        if {[dict exists $found $row values $where]} {
            error "characteristics: two values of $row at $where"
        }
        dict set found $row values $where $value
        if {[dict exists $found $row unit] && [dict get $found $row unit] ne $unit} {
            error "characteristics: row $row has units '[dict get $found $row unit]' and '$unit'"
        }
        dict set found $row unit $unit
    }
    return $found
}

# Badness of a value against its row's limit, larger is worse
proc characteristics::badness {row value} {
    if {[dict exists $row min] && [dict exists $row max]} {
        set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
        return [expr {abs($value - $middle)}]
    }
    if {[dict exists $row max]} {
        return $value
    }
    return [expr {-$value}]
}

# Number as the table prints it
proc characteristics::number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Figures judged by the rows of the benches, in bench order
proc characteristics::figures {rows} {
    variable benches
    set figures {}
    foreach bench $benches {
        foreach row $rows {
            set figure [dict get $row figure]
            if {[lindex [split $figure .] 0] eq $bench && $figure ni $figures} {
                lappend figures $figure
            }
        }
    }
    return $figures
}

# Line of one figure over the corners
proc characteristics::corner_entry {figure rows values corners} {
    variable locked
    variable own
    variable words
    variable model_figures

    set held [dict create]
    set unit ""
    set limits [dict create]
    set judge ""
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            error "characteristics: no values of row $name ($figure)"
        }
        set places $corners
        if {[dict exists $row corners]} {
            set places [dict get $row corners]
        }
        foreach corner $places {
            if {![dict exists $values $name values $corner]} {
                error "characteristics: no value of row $name at $corner"
            }
            set value [dict get $values $name values $corner]
            if {[dict exists $held $corner] && [dict get $held $corner] != $value} {
                error "characteristics: $figure reads [dict get $held $corner] and $value at $corner"
            }
            dict set held $corner $value
        }
        if {$unit ne "" && [dict get $values $name unit] ne $unit} {
            error "characteristics: $figure has units '$unit' and '[dict get $values $name unit]'"
        }
        set unit [dict get $values $name unit]

        # limit words, and the row whose limit picks the worst
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set text [characteristics::limit $row]
        if {$stretch} {
            append text " (stretch)"
        }
        foreach corner $places {
            dict lappend limits $text $corner
        }
        if {$judge eq "" || (!$stretch && [dict exists $judge stretch] && [dict get $judge stretch])} {
            set judge $row
        }
    }

    # minimum, typical and maximum over the locked corners
    # A figure held at one locked corner gets no minimum or maximum.
    set found {}
    foreach corner $locked {
        if {[dict exists $held $corner]} {
            lappend found [dict get $held $corner]
        }
    }
    set least    ""
    set greatest ""
    if {[llength $found] >= 2} {
        set least    [tcl::mathfunc::min {*}$found]
        set greatest [tcl::mathfunc::max {*}$found]
    }
    set typical ""
    if {[dict exists $held tt]} {
        set typical [dict get $held tt]
    }
    set extra {}
    foreach corner $own {
        set value ""
        if {[dict exists $held $corner]} {
            set value [dict get $held $corner]
        }
        lappend extra [characteristics::number $value]
    }

    # worst corner, own corners included
    set worst ""
    foreach corner [concat $locked $own] {
        if {![dict exists $held $corner]} {
            continue
        }
        set badness [characteristics::badness $judge [dict get $held $corner]]
        if {$worst eq "" || $badness > $worst_badness} {
            set worst $corner
            set worst_badness $badness
        }
    }

    # limit cell, with its corners where the rows differ
    if {[dict size $limits] == 1} {
        set limit [lindex [dict keys $limits] 0]
    } else {
        set limit [join [lmap {text places} $limits {
            set text "$text at [join $places ", "]"
        }] " and "]
    }

    set netlist "extracted blocks"
    if {[dict exists $model_figures $figure]} {
        set netlist [dict get $model_figures $figure]
    }
    return [list [dict get $words $figure] \
        [characteristics::number $least] [characteristics::number $typical] \
        [characteristics::number $greatest] {*}$extra $unit $limit $worst $netlist]
}

# Line of one mismatch row from the mismatch run
proc characteristics::mismatch_entry {figure row records samples} {
    variable own
    variable words
    set name [dict get $row name]
    set values {}
    set places {}
    foreach record $records {
        if {[dict get $record row] ne $name} {
            continue
        }
        set where [dict get $record where]
        if {![regexp {^(\w+) sample (\d+)$} $where]} {
            continue
        }
        set value [dict get $record value]
        if {![string is double -strict $value]} {
            error "characteristics: unparsed value '$value' of $name at $where"
        }
        lappend values $value
        lappend places $where
        set unit [dict get $record unit]
    }
    if {[llength $values] != $samples} {
        error "characteristics: the mismatch run has [llength $values] samples of $name, not $samples"
    }
    set sense [expr {[dict exists $row min] && ![dict exists $row max] ? "lowest" : "largest"}]
    lassign [mismatch::statistics $values $sense] count mean sigma

    set worst ""
    foreach value $values where $places {
        set badness [characteristics::badness $row $value]
        if {$worst eq "" || $badness > $worst_badness} {
            set worst $where
            set worst_badness $badness
        }
    }
    if {$sense eq "lowest"} {
        set bound "mean - 3 sigma [characteristics::number [expr {$mean - 3.0 * $sigma}]]"
    } else {
        set bound "mean + 3 sigma [characteristics::number [expr {$mean + 3.0 * $sigma}]]"
    }
    set text "[dict get $words $figure], mismatch at tt, $samples samples\
        (mean [characteristics::number $mean], sigma [characteristics::number $sigma], $bound)"
    return [list $text \
        [characteristics::number [tcl::mathfunc::min {*}$values]] \
        [characteristics::number $mean] \
        [characteristics::number [tcl::mathfunc::max {*}$values]] \
        {*}[lmap corner $own {list}] $unit [characteristics::limit $row] $worst extracted\ blocks]
}

# Every corner of the table named by the configuration
proc characteristics::check_corners {corners} {
    variable locked
    variable own
    foreach corner [concat $locked $own] {
        if {$corner ni $corners} {
            error "characteristics: the configuration has no corner $corner"
        }
    }
}

# Lines of the table, one list of cells a line
proc characteristics::entries {config_rows corners values mismatch_records samples} {
    variable words
    characteristics::check_corners $corners
    set entries {}
    set later {}
    foreach figure [characteristics::figures $config_rows] {
        if {![dict exists $words $figure]} {
            error "characteristics: no words for figure $figure"
        }
        set corner_rows {}
        foreach row $config_rows {
            if {[dict get $row figure] ne $figure} {
                continue
            }
            if {[dict exists $row samples]} {
                lappend later [characteristics::mismatch_entry $figure $row $mismatch_records $samples]
            } else {
                lappend corner_rows $row
            }
        }
        if {[llength $corner_rows] > 0} {
            lappend entries [characteristics::corner_entry $figure $corner_rows $values $corners]
        }
    }
    return [concat $entries $later]
}

# RST list-table of the lines
proc characteristics::rst {entries sources} {
    variable own
    set header [list Parameter Min "Typ (tt)" Max {*}$own Unit Limit "Worst corner" Netlist]
    set lines {}
    lappend lines ""
    lappend lines ".. Written by doc/characteristics_table.tcl from $sources; do not edit."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    foreach entry [concat [list $header] $entries] {
        if {[llength $entry] != [llength $header]} {
            error "characteristics: a line of [llength $entry] cells under [llength $header] headers"
        }
        set first 1
        foreach cell $entry {
            set lead [expr {$first ? "   * - " : "     - "}]
            lappend lines [string trimright "$lead$cell"]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# Whole run: read, build and write
proc characteristics::write {config values_csv mismatch_csv samples target {root .}} {
    variable begin
    variable end
    lassign [characteristics::read_config $config $root] rows corners
    characteristics::check_corners $corners
    set values [characteristics::read_values $values_csv $corners]
    if {![file readable $mismatch_csv]} {
        error "characteristics: no mismatch values at $mismatch_csv"
    }
    set records [tables::csv_records $mismatch_csv]
    set entries [characteristics::entries $rows $corners $values $records $samples]
    set lines [characteristics::rst $entries "$values_csv and $mismatch_csv"]

    # both markers, each once
    set text [tables::read_file $target]
    foreach marker [list $begin $end] {
        set count [regexp -all -line "^[string map {. \\.} $marker]\\s*\$" $text]
        if {$count != 1} {
            error "characteristics: $target has the line '$marker' $count times, not once"
        }
    }
    tables::replace_between $target $begin $end $lines
    return [llength $entries]
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv config values_csv mismatch_csv samples target
    if {$target eq "" || ![string is integer -strict $samples]} {
        puts stderr "usage: tclsh doc/characteristics_table.tcl CONFIG VALUES_CSV MISMATCH_CSV SAMPLES FILE"
        exit 2
    }
    if {[catch {characteristics::write $config $values_csv $mismatch_csv $samples $target} count]} {
        puts stderr $count
        exit 1
    }
    puts "characteristics_table: $count lines into $target"
}
