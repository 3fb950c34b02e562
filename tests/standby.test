# ============================================================================
# standby.test    Known answers for the standby bench's script
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root meas standby.tcl]

# Table file from a header and rows, removed by cleanupTests
proc write_table {name text} {
    return [makeFile $text standby_${name}_[pid].txt]
}

# Record of one node on a 2 ns grid from 0 to 2 us, edge at 400 ns
proc record {shape} {
    set times {}
    set values {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 2e-9}]
        lappend times $time
        lappend values [apply $shape $time]
    }
    return [list $times $values]
}

# slow exponential tail
# 0.5 V rising with a 150 ns time constant reaches 1% at 150 ln(100) =
# 690.8 ns, so the first sample inside the band is at 692 ns.
test tail-1 {a slow exponential tail settles at tau ln(100)} -body {
    lassign [record {{time} {
        expr {$time < 400e-9 ? 0.0 : 0.5 * (1.0 - exp(-($time - 400e-9) / 150e-9))}
    }}] times values
    format %.1f [standby::settle_time tail $times $values 0.5 400e-9]
} -result 692.0

# ringing node, judged on its last excursion
# The ring decays as exp(-t/100 ns) from 20%, so its peaks leave the 1% band
# until 100 ln(20) = 299.6 ns; the last excursion ends before 300 ns.
test ring-1 {a ringing node is judged on its last excursion} -body {
    lassign [record {{time} {
        expr {$time < 400e-9 ? 0.0 :
              0.6 * (1.0 + 0.2 * exp(-($time - 400e-9) / 100e-9) * cos(2 * acos(-1.0) * ($time - 400e-9) / 40e-9))}
    }}] times values
    set settle [standby::settle_time ring $times $values 0.6 400e-9]
    expr {$settle > 270.0 && $settle < 300.0}
} -result 1

# node at its value throughout
test flat-1 {a node that never leaves its band wakes at the edge} -body {
    lassign [record {{time} {expr {0.4}}}] times values
    format %.1f [standby::settle_time flat $times $values 0.4 400e-9]
} -result 0.0

# node whose active value is 0 V
test zero-1 {a node at 0 V when active is refused} -body {
    lassign [record {{time} {expr {0.0}}}] times values
    standby::settle_time zero $times $values 0.0 400e-9
} -returnCodes error -match glob -result {*sits at 0 V when active*}

# node still moving at the end
test unsettled-1 {a node outside its band at the end is refused} -body {
    lassign [record {{time} {
        expr {$time < 400e-9 ? 0.0 : 0.5 * (1.0 - exp(-($time - 400e-9) / 800e-9))}
    }}] times values
    standby::settle_time slow $times $values 0.5 400e-9
} -returnCodes error -match glob -result {*outside its 1% band*}

# node that only just enters its band
test unsettled-2 {a node that holds its band too briefly is refused} -body {
    lassign [record {{time} {
        expr {$time < 400e-9 ? 0.0 : 0.5 * (1.0 - exp(-($time - 400e-9) / 340e-9))}
    }}] times values
    standby::settle_time brief $times $values 0.5 400e-9
} -returnCodes error -match glob -result {*holds its 1% band only*}

# table reader
test table-1 {a table reads by column name} -body {
    set path [write_table good " time v(a) v(b)\n 0 1.0 2.0\n 1e-9 1.5 2.5\n"]
    set table [standby::read_table $path {v(a) v(b)}]
    list [dict get $table scale] [dict get $table v(b)] [standby::value_at $table v(a) 0.5e-9]
} -result {{0.0 1e-9} {2.0 2.5} 1.25}

test table-2 {a garbled field is refused} -body {
    set path [write_table garbled " time v(a)\n 0 1.0\n 1e-9 nan\n"]
    standby::read_table $path {v(a)}
} -returnCodes error -match glob -result {*unparsed field 'nan'*}

test table-3 {a short row is refused} -body {
    set path [write_table short " time v(a) v(b)\n 0 1.0\n"]
    standby::read_table $path {v(a) v(b)}
} -returnCodes error -match glob -result {*row of 2 fields, expected 3*}

test table-4 {a missing column is refused} -body {
    set path [write_table column " time v(a)\n 0 1.0\n"]
    standby::read_table $path {v(a) v(b)}
} -returnCodes error -match glob -result {*lacks the column v(b)*}

test table-5 {a missing table is refused} -body {
    standby::read_table [file join [temporaryDirectory] none.txt] {v(a)}
} -returnCodes error -match glob -result {*no table at*}

test table-6 {a table without rows is refused} -body {
    set path [write_table empty " time v(a)\n"]
    standby::read_table $path {v(a)}
} -returnCodes error -match glob -result {*has no rows*}

# difference column, VDD less VBP
test series-1 {a judged node may be a difference of two columns} -body {
    set path [write_table difference " time v(vdd) v(vbp)\n 0 1.2 0.8\n"]
    standby::series [standby::read_table $path {v(vdd) v(vbp)}] {v(vdd) v(vbp)}
} -result {0.3999999999999999}

# tone phasor
# An output 0.02 sin(wt + 30 deg) over 2 ns gives 0.02 cos(30) T/2 against
# the sine carrier and 0.02 sin(30) T/2 against the cosine.
test phasor-1 {the phasor reads gain and phase} -body {
    set half [expr {0.02 * 1e-9}]
    set sine   [expr {$half * cos(acos(-1.0) / 6.0)}]
    set cosine [expr {$half * sin(acos(-1.0) / 6.0)}]
    lassign [standby::phasor $sine $cosine 10e-3 2e-9] gain phase
    list [format %.4f $gain] [format %.4f $phase]
} -result {6.0206 30.0000}

test phasor-2 {a window without a tone is refused} -body {
    standby::phasor 0.0 0.0 10e-3 2e-9
} -returnCodes error -match glob -result {*no tone*}

# .ic cards
test ic-1 {the .ic cards skip the supply and name every judged net} -body {
    set columns [standby::columns]
    set header " time"
    set row " 0"
    foreach column $columns {
        append header " $column"
        append row " 0.5"
    }
    set path [write_table ic "$header\n$row\n"]
    set lines [standby::ic_lines [standby::read_table $path $columns] 0.0]
    list [llength $lines] [lindex $lines 0]
} -result {20 {.ic v(xnarvik.vbp)=0.5}}

cleanupTests
