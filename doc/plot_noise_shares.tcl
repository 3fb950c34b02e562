# ============================================================================
# plot_noise_shares.tcl    Output noise shares by source group, grouped bars
# ============================================================================

source [file join [file dirname [info script]] plotlib.tcl]
source [file join [file dirname [info script]] .. meas tables.tcl]

namespace eval noise_shares {
    variable corners {tt slow_hot slow_hot_bcs fast_hot}

    # groups in the order of the chain, worded as in the README's noise table
    variable groups $tables::noise_groups
}

# Shares and noise figure of one noise post log
# Every group that the post script printed is read, and together they must
# make up the whole output noise.
proc noise_shares::read_post {path} {
    if {![file readable $path]} {
        error "noise_shares: no post log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set shares [dict create]
    set figure ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "noise_shares: unparsed line '$line' in $path"
        }
        if {![string is double -strict $value]} {
            error "noise_shares: unparsed value '$value' of $name in $path"
        }
        if {[regexp {^share_(\w+)_pct$} $name -> group]} {
            if {[dict exists $shares $group]} {
                error "noise_shares: share of $group printed twice in $path"
            }
            dict set shares $group $value
        } elseif {$name eq "nf_db"} {
            set figure $value
        }
    }
    if {$figure eq ""} {
        error "noise_shares: no noise figure in $path"
    }
    set sum 0.0
    foreach value [dict values $shares] {
        set sum [expr {$sum + $value}]
    }
    if {abs($sum - 100.0) > 0.1} {
        error "noise_shares: shares in $path add up to [format %.3f $sum]%"
    }
    return [list $figure $shares]
}

# Bars of the named groups and the rest, one list a group
proc noise_shares::bars {found} {
    variable corners
    variable groups
    set rows {}
    set rest [dict create]
    foreach corner $corners {
        dict set rest $corner 100.0
    }
    foreach {group words} $groups {
        set row [list "\"$words\""]
        foreach corner $corners {
            set shares [lindex [dict get $found $corner] 1]
            if {![dict exists $shares $group]} {
                error "noise_shares: no share of $group at $corner"
            }
            set value [dict get $shares $group]
            lappend row [format %.6f $value]
            dict set rest $corner [expr {[dict get $rest $corner] - $value}]
        }
        lappend rows $row
    }
    set row [list "\"other devices\""]
    foreach corner $corners {
        lappend row [format %.6f [dict get $rest $corner]]
    }
    lappend rows $row
    return $rows
}

# gnuplot script of the bars
proc noise_shares::script {found data output label} {
    variable corners
    set text [plotlib::terminal $output]
    append text "
set termoption noenhanced
set title [plotlib::quoted "narvik output noise at 5 GHz by source, worse state, extracted blocks,\n$label"]
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.85 border -1
set boxwidth 0.9
set grid ytics
set yrange \[0:*\]
set offsets 0, 0, graph 0.06, 0
set ylabel \"share of output noise power (%)\"
set xtics rotate by 35 right nomirror
set bmargin 8
set key top right samplen 2 spacing 1.1
"
    set curves {}
    set column 2
    foreach corner $corners {
        set figure [lindex [dict get $found $corner] 0]
        set first [expr {$column == 2 ? "[plotlib::quoted $data] using 2:xtic(1)" : "\"\" using $column"}]
        lappend curves "$first lc rgb \"[plotlib::colour $corner]\" title \"$corner, NF [format %.2f $figure] dB\""
        incr column
    }
    append text "plot [join $curves ", \\\n     "]\n"
    return $text
}

# Script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv run output label
    if {$label eq ""} {
        puts stderr "usage: tclsh doc/plot_noise_shares.tcl RUN_FOLDER OUTPUT_PNG RUN_LABEL"
        exit 2
    }
    set work [file join build plots]
    if {[catch {
        set found [dict create]
        foreach corner $noise_shares::corners {
            dict set found $corner [noise_shares::read_post [plotlib::log_path $run noise $corner post.log]]
        }
        set bars [noise_shares::bars $found]
        set data [plotlib::write_data [file join $work noise_shares.dat] $bars]
        plotlib::gnuplot [file join $work noise_shares.gp] [noise_shares::script $found $data $output $label] $output
        puts [format "%-26s %s" source [join $noise_shares::corners " "]]
        foreach row $bars {
            puts [format "%-26s %s" [string trim [lindex $row 0] \"] \
                [join [lmap value [lrange $row 1 end] {format %5.1f%% $value}] " "]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "plot_noise_shares: $output ([file size $output] bytes)"
}
