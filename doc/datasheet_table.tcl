# ============================================================================
# datasheet_table.tcl    Writes the results table of the sign-off run
# ============================================================================

# Reads build/signoff/narvik after `signoff run signoff/narvik.toml`: each
# corner's figure from spec/values.csv, limits and status from spec/table.md
# (whose measured lines stand in the same order), and the rows with no figure
# from report.json. The table replaces the lines between the two result
# markers of the file given.

package require json
source [file join [file dirname [info script]] .. meas tables.tcl]

set target [lindex $argv 0]
if {$target eq ""} {
    puts stderr "usage: tclsh doc/datasheet_table.tcl FILE"
    exit 2
}
set folder  build/signoff/narvik
set corners {tt slow_hot slow_hot_bcs slow_cold fast_cold fast_hot}

# figures by row and corner, rows in their order
set figures [dict create]
set names   {}
foreach record [tables::csv_records [file join $folder spec values.csv]] {
    dict with record {}
    if {$row ni $names} {
        lappend names $row
    }
    dict set figures $row $where [format %.4g $value]
}

# limits and status of the measured rows, in the same order
set lines {}
foreach line [split [tables::read_file [file join $folder spec table.md]] \n] {
    if {[string match "| *" $line] && ![string match "| Row *" $line] && ![string match "|---*" $line]
        && ![string match "*| not measured |" $line]} {
        lappend lines $line
    }
}
if {[llength $lines] != [llength $names]} {
    puts stderr "datasheet_table: [llength $lines] measured table lines against [llength $names] rows"
    exit 1
}

# bench of each row, from the configuration and its limits
# Every drawn block is simulated from its extraction, the LNA's coils and
# the lattice's coils from their lumped model. The model, logic and flow
# benches judge other views, which the column names.
set benches [dict create]
foreach path {signoff/narvik.limits.toml signoff/narvik.toml} {
    set name ""
    foreach line [split [tables::read_file $path] \n] {
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            continue
        }
        if {$name ne "" && [regexp {^figure\s*=\s*"([a-z_]+)\.} $line -> bench]} {
            dict set benches $name $bench
            set name ""
        }
    }
}
proc netlist_of {name} {
    if {![dict exists $::benches $name]} {
        puts stderr "datasheet_table: no bench for row $name"
        exit 1
    }
    switch -- [dict get $::benches $name] {
        logic     { return "RTL in Icarus, with the model" }
        flow      { return "routed phase_ctrl" }
        antenna   { return "GDS of the drawn blocks" }
        model {
            if {$name eq "model_phase_difference"} {
                return "model"
            }
            return "model and extracted blocks"
        }
    }
    return "extracted blocks"
}

# rows with no figure yet
set report [json::json2dict [tables::read_file [file join $folder report.json]]]
set open {}
foreach item [dict get $report checks spec items] {
    if {[dict get $item name] ni $names} {
        lappend open [dict get $item name]
    }
}

# table
set table {}
lappend table "| row | limit | unit | [join $corners " | "] | status | netlist |"
lappend table "|---|---|---|[string repeat "---|" [llength $corners]]---|---|"
foreach name $names line $lines {
    set cells  [lrange [split [string map {"\\|" "!"} $line] |] 1 end-1]
    set limit  [string trim [lindex $cells 1]]
    set unit   [string trim [lindex $cells 3]]
    set status [string map {" on the schematic" ""} [string trim [lindex $cells 7]]]
    set row "| $name | $limit | $unit |"
    foreach corner $corners {
        set value ""
        if {[dict exists $figures $name $corner]} {
            set value [dict get $figures $name $corner]
        } elseif {$corner eq "tt"} {
            # a mismatch row reports samples, not corners, and a row with a
            # least figure reports its lowest sample
            set samples [dict filter [dict get $figures $name] key "tt sample*"]
            if {[dict size $samples] > 0} {
                if {[string match "at least*" $limit]} {
                    set worst [tcl::mathfunc::min {*}[dict values $samples]]
                } else {
                    set worst [tcl::mathfunc::max {*}[lmap value [dict values $samples] {expr {abs($value)}}]]
                }
                set value "[format %.4g $worst], worst of [dict size $samples] samples"
            }
        }
        append row " $value |"
    }
    append row " $status | [netlist_of $name] |"
    lappend table $row
}
foreach name $open {
    lappend table "| $name | | |[string repeat " |" [llength $corners]] not built yet | |"
}

# into the file between the markers
tables::replace_between $target "<!-- results begin: written by doc/datasheet_table.tcl -->" \
    "<!-- results end -->" $table
puts "datasheet_table: [llength $names] rows into $target"
