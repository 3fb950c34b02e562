# ============================================================================
# stage_table.tcl    Writes the chain's gain budget from the stage bench
# ============================================================================

# Reads the stage bench's post log at tt and slow_hot_bcs of the last
# `signoff run signoff/narvik.toml` and writes each block's voltage ratio,
# state 0, at 2, 5 and 8 GHz between the stage markers of each file given.

source [file join [file dirname [info script]] .. meas tables.tcl]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh doc/stage_table.tcl FILE ..."
    exit 2
}
set folder      build/signoff/narvik/spec/stage
set corners     {tt slow_hot_bcs}
set frequencies {2000 5000 8000}

# stages in the order of the chain, with their words
set stages {
    source        {source mismatch}
    input_network {input network, pad to the LNA core}
    lna_core      {LNA core, input to drain}
    output_coil   {output coil, drain to the lattice}
    lattice       {lattice, port to port}
    buffer        {buffer with its link coils, to the pad}
}

# ratios of each corner
set ratios [dict create]
foreach corner $corners {
    foreach line [split [tables::read_file [file join $folder $corner post.log]] \n] {
        if {[regexp {^stage_(\S+)_s0_f(\d+)_db\s*=\s*(\S+)$} $line -> stage mhz value]} {
            dict set ratios $corner $stage $mhz $value
        } elseif {[regexp {^s21_s0_f(\d+)_db\s*=\s*(\S+)$} $line -> mhz value]} {
            dict set ratios $corner s21 $mhz $value
        }
    }
}

# table, one column a corner and frequency
set header "| stage |"
foreach corner $corners {
    foreach mhz $frequencies {
        append header " $corner, [expr {$mhz / 1000}] GHz |"
    }
}
set table [list $header "|---|[string repeat "---|" [expr {[llength $corners] * [llength $frequencies]}]]"]
foreach {stage words} [concat $stages {s21 {chain Sdd21}}] {
    set row "| $words |"
    foreach corner $corners {
        foreach mhz $frequencies {
            if {![dict exists $ratios $corner $stage $mhz]} {
                puts stderr "stage_table: no $stage at $mhz MHz at $corner"
                exit 1
            }
            set value [dict get $ratios $corner $stage $mhz]
            if {![string is double -strict $value]} {
                puts stderr "stage_table: unparsed $stage at $mhz MHz at $corner: '$value'"
                exit 1
            }
            append row [format " %.2f |" $value]
        }
    }
    lappend table $row
}

# into each file between the markers
foreach target $argv {
    if {[file extension $target] eq ".rst"} {
        set lines {".. list-table::" "   :header-rows: 1" ""}
        foreach row $table {
            if {[string match "|---*" $row]} {
                continue
            }
            set cells [lrange [split [string trim $row |] |] 0 end]
            lappend lines "   * - [string trim [lindex $cells 0]]"
            foreach cell [lrange $cells 1 end] {
                lappend lines "     - [string trim $cell]"
            }
        }
        tables::replace_between $target ".. stage-start" ".. stage-end" [concat {""} $lines {""}]
    } else {
        tables::replace_between $target "<!-- stage begin: written by doc/stage_table.tcl -->" \
            "<!-- stage end -->" $table
    }
    puts "stage_table: [llength $corners] corners into $target"
}
