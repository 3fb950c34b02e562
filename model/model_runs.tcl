# ============================================================================
# model_runs.tcl    Block runs of the model bench through ngspice
# ============================================================================

namespace eval model_runs {
    namespace export prepare_deck run_deck read_table

    # Leaf blocks that signoff supplies in $SIGNOFF_NETLIST, with the coil
    # model that it supplies in $SIGNOFF_HEADER. A deck's own copies of these
    # are dropped, as signoff drops them from its own benches.
    variable supplied {
        ip/lna_core.sp ip/bias.sp ip/lattice_core.sp ip/driver.sp ip/buffer_core.sp
        models/coil.sp
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Deck text for one run at the signoff corner
# The title line stays first, the corner's header and the configured netlists
# follow it, and every other include is made absolute so the deck runs from
# the run folder.
proc model_runs::prepare_deck {deck root header netlist} {
    variable supplied
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel

    set folder [file dirname [file normalize $deck]]
    set output [list [lindex $lines 0] \
                     ".include \"$header\"" \
                     ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            lappend output $line
            continue
        }
        set absolute [file normalize [file join $folder $path]]
        set relative [string range $absolute [string length [file normalize $root]/] end]
        if {$relative in $supplied} {
            lappend output "* supplied by signoff: $relative"
            continue
        }
        if {![file readable $absolute]} {
            error "model_runs: $deck includes $path, which is not readable"
        }
        lappend output ".include \"$absolute\""
    }
    return [join $output \n]
}

# Run one deck in the run folder
# ngspice's exit code alone misses some failures, so the log is read for
# errors too, and every table that the deck should write must be there. The
# extra lines (.ic cards) go in before the control block, and name, when
# given, names the run's deck and log in place of the deck's own name.
proc model_runs::run_deck {deck root folder header netlist tables {extra {}} {name {}}} {
    if {$name eq ""} {
        set name [file rootname [file tail $deck]]
    }
    set text [prepare_deck $deck $root $header $netlist]
    if {[llength $extra] > 0} {
        set at [string first "\n.control" $text]
        if {$at < 0} {
            error "model_runs: $deck has no control block for its extra lines"
        }
        set text "[string range $text 0 $at][join $extra \n][string range $text $at end]"
    }
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel

    foreach table $tables {
        file delete -force [file join $folder $table]
    }
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "model_runs: ngspice failed on $name: $message (log $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|singular matrix|timestep too small|doAnalyses: } $line]} {
            error "model_runs: ngspice reported '[string trim $line]' on $name (log $log)"
        }
    }
    foreach table $tables {
        if {![file readable [file join $folder $table]]} {
            error "model_runs: $name wrote no table $table (log $log)"
        }
    }
    return $log
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Read a wrdata table of complex vectors with one scale
# The header must name the scale and then each expected vector twice (real
# and imaginary part). Returns a list of rows {scale {re im} {re im} ...}.
proc model_runs::read_table {path scale vectors} {
    if {![file readable $path]} {
        error "model_runs: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected [list $scale]
    foreach vector $vectors {
        lappend expected $vector $vector
    }
    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[join $header] ne [string tolower [join $expected]]} {
        error "model_runs: $path has header '[lindex $lines 0]', expected '$expected'"
    }

    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "model_runs: $path has a row of [llength $fields] fields, expected [llength $expected]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "model_runs: unparsed field '$field' in $path"
            }
        }
        set row [list [expr {double([lindex $fields 0])}]]
        foreach {re im} [lrange $fields 1 end] {
            lappend row [list [expr {double($re)}] [expr {double($im)}]]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "model_runs: $path has no rows"
    }
    return $rows
}
