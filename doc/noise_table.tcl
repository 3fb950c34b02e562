# ============================================================================
# noise_table.tcl    Writes the noise-share table of the sign-off run
# ============================================================================

# Reads the noise bench's post log at each corner of the last
# `signoff run signoff/narvik.toml` and writes the shares of the output
# noise, worse state at 5 GHz, between the noise markers of the file given.

source [file join [file dirname [info script]] .. meas tables.tcl]

set target [lindex $argv 0]
if {$target eq ""} {
    puts stderr "usage: tclsh doc/noise_table.tcl FILE"
    exit 2
}
set folder  build/signoff/narvik/spec/noise
set corners {tt slow_hot slow_hot_bcs fast_hot}

# groups in the order of the chain, with their words
set groups $tables::noise_groups

# shares and noise figure of each corner
set shares [dict create]
foreach corner $corners {
    foreach line [split [tables::read_file [file join $folder $corner post.log]] \n] {
        if {[regexp {^(share_(\S+)_pct|nf_db)\s*=\s*(\S+)$} $line -> name group value]} {
            if {$name eq "nf_db"} {
                dict set shares $corner nf $value
            } else {
                dict set shares $corner $group $value
            }
        }
    }
    if {![dict exists $shares $corner nf]} {
        puts stderr "noise_table: no noise figure at $corner"
        exit 1
    }
}

# table, with every group that the groups above do not name as the rest
set table {}
lappend table "| source | [join $corners " | "] |"
lappend table "|---|[string repeat "---|" [llength $corners]]"
foreach {group words} $groups {
    set row "| $words |"
    foreach corner $corners {
        if {![dict exists $shares $corner $group]} {
            puts stderr "noise_table: no share of $group at $corner"
            exit 1
        }
        append row [format " %.1f%% |" [dict get $shares $corner $group]]
    }
    lappend table $row
}
set row "| other devices |"
foreach corner $corners {
    set rest 100.0
    dict for {group value} [dict get $shares $corner] {
        if {$group ne "nf" && [dict exists $groups $group]} {
            set rest [expr {$rest - $value}]
        }
    }
    append row [format " %.1f%% |" $rest]
}
lappend table $row
set row "| noise figure |"
foreach corner $corners {
    append row [format " %.2f dB |" [dict get $shares $corner nf]]
}
lappend table $row

# into the file between the markers
tables::replace_between $target "<!-- noise begin: written by doc/noise_table.tcl -->" \
    "<!-- noise end -->" $table
puts "noise_table: [llength $corners] corners into $target"
