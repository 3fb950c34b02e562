# ============================================================================
# symbol.test    xschem symbol of narvik against its subcircuit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# scratch files under build/, away from the sources
set work [file join $root build tests symbol]
file delete -force $work
file mkdir $work

# xschem in batch mode exits 1 with no netlist where HOME has no .xschem,
# and its exit status does not tell a good netlist from one with a missing
# symbol, so the netlist's text is judged instead.
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

# Ports of a subcircuit in a SPICE file
proc subckt_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [lindex $fields 1] eq $name} {
            return [lrange $fields 2 end]
        }
    }
    error "symbol: $path has no subcircuit $name"
}

# Pins of a symbol, each {name x y} at its box's centre
proc symbol_pins {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 name]} {
            lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[llength $pins] == 0} {
        error "symbol: $path has no pins"
    }
    return $pins
}

# Netlist of one instance with a label of its own name on every pin
# Returns the instance line's nets and the name of the cell it calls.
proc instance_nets {symbol} {
    set schematic [file join $::work one_instance.sch]
    set netlist   [file join $::work one_instance.spice]
    file delete -force $netlist
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" \
                    "C {$symbol} 0 0 0 0 {name=x1}"]
    set index 0
    foreach pin [symbol_pins $symbol] {
        lassign $pin name x y
        lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l[incr index] lab=$name}"
    }
    set channel [open $schematic w]
    puts $channel [join $lines \n]
    close $channel

    catch {exec timeout 120 xschem -n -s -q -x --tcl {set undo_type memory} \
               -o $::work -N [file tail $netlist] $schematic 2>@1} output
    if {![file readable $netlist]} {
        error "symbol: xschem wrote no netlist: $output"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {[string match -nocase "*IS MISSING*" $text]} {
        error "symbol: xschem could not find a symbol: $text"
    }
    set found {}
    foreach line [split $text \n] {
        if {[string match -nocase "x1 *" $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $found] != 1} {
        error "symbol: the netlist has [llength $found] instance lines for x1"
    }
    set fields [lindex $found 0]
    return [list [lrange $fields 1 end-1] [lindex $fields end]]
}

test symbol-ports {the symbol's instance line carries narvik.sp's ports in order} -body {
    lassign [instance_nets [file join $root ip narvik.sym]] nets cell
    list $cell [expr {$nets eq [subckt_ports [file join $root ip narvik.sp] narvik]}] $nets
} -result {narvik 1 {INP INN OUTP OUTN STATE STANDBY IBIAS VDD VSS}}

test symbol-swapped {a symbol with two pins exchanged is told apart} -body {
    lassign [instance_nets [file join $cases narvik_swapped.sym]] nets cell
    expr {$nets eq [subckt_ports [file join $root ip narvik.sp] narvik]}
} -result 0

test symbol-missing {a symbol that is not there is refused} -body {
    instance_nets [file join $work no_such.sym]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
