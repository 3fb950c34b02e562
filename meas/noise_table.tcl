# ============================================================================
# noise_table.tcl    Writes the noise-share table of the sign-off run
# ============================================================================

# Reads the noise bench's post log at each corner of the last
# `signoff run signoff/narvik.toml` and writes the shares of the output
# noise, worse state at 5 GHz, between the noise markers of the file given.

set target [lindex $argv 0]
if {$target eq ""} {
    puts stderr "usage: tclsh meas/noise_table.tcl FILE"
    exit 2
}
set folder  build/signoff/narvik/spec/noise
set corners {tt slow_hot slow_hot_bcs fast_hot}

# Groups in the order of the chain, with their words
set groups {
    lna_lg        {LNA input coils}
    lna_m1        {LNA input NMOS}
    lna_m2        {LNA cascodes}
    lna_mb        {LNA drain bleed}
    lna_mbc       {LNA cascode-source bleed}
    lna_rf        {LNA feedback rppd}
    lattice       {lattice}
    buffer_term   {buffer termination}
    buffer_follow {buffer followers}
    buffer_sink   {buffer cross-driven sinks}
    buffer_load   {buffer resistive sinks}
}

proc read_file {path} {
    if {![file exists $path]} {
        puts stderr "noise_table: $path is missing"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# shares and noise figure of each corner
set shares [dict create]
foreach corner $corners {
    foreach line [split [read_file [file join $folder $corner post.log]] \n] {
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
set text [read_file $target]
set begin "<!-- noise begin: written by meas/noise_table.tcl -->"
set end   "<!-- noise end -->"
set first [string first $begin $text]
set last  [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "noise_table: $target has no noise markers"
    exit 1
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $last end]"
set channel [open $target w]
puts -nonewline $channel $text
close $channel
puts "noise_table: [llength $corners] corners into $target"
