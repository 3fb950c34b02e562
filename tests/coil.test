# ============================================================================
# coil.test    Coil model Q and its equations against ngspice
# ============================================================================

# The coil's winding resistance must rise as the square root of frequency,
# with Q of 12 at 5 GHz and about 15 at 8 GHz. ngspice runs models/coil.sp
# itself, and the lattice equation script must give the same impedance. A
# missing ngspice fails these cases.

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root meas measlib.tcl]
source [file join $root meas lattice_equations.tcl]

# One run of the coil case
proc coil_run {} {
    set folder [file join [temporaryDirectory] coil_[pid]]
    file mkdir $folder
    set channel [open [file join $::cases coil_q.sp] r]
    set deck [read $channel]
    close $channel
    set model [file join $::root models coil.sp]
    set deck [string map [list "\n.control" "\n.include $model\n.control"] $deck]
    set channel [open [file join $folder coil.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder coil.log]
    try {
        exec ngspice -b [file join $folder coil.sp] > $log 2>@1
        set names {}
        foreach ghz {2 5 8} {
            lappend names coil_r_ohm_f$ghz coil_x_ohm_f$ghz
        }
        set measures [measlib::require [measlib::read_log $log] $names]
    } finally {
        file delete -force $folder
    }
    return $measures
}

set measures [coil_run]
set omega_of [dict create]
foreach ghz {2 5 8} {
    dict set omega_of $ghz [expr {2.0 * acos(-1.0) * $ghz * 1e9}]
}

proc quality {ghz} {
    expr {[dict get $::measures coil_x_ohm_f$ghz] / [dict get $::measures coil_r_ohm_f$ghz]}
}

# ----------------------------------------------------------------------------
# Q against the intended values
# ----------------------------------------------------------------------------

test coil-q-5 {Q is 12 at 5 GHz} -body {
    expr {abs([quality 5] - 12.0) < 0.01}
} -result 1

test coil-q-8 {Q is about 15 at 8 GHz, within 14.5 and 15.5} -body {
    expr {[quality 8] > 14.5 && [quality 8] < 15.5}
} -result 1

test coil-q-2 {Q is 7.6 to 7.9 at 2 GHz} -body {
    expr {[quality 2] > 7.6 && [quality 2] < 7.9}
} -result 1

test coil-inductance-5 {coil is exactly 1.8 nH at 5 GHz} -body {
    set henry [expr {[dict get $measures coil_x_ohm_f5] / [dict get $omega_of 5]}]
    expr {abs($henry / 1.8e-9 - 1.0) < 1e-4}
} -result 1

# A fixed resistance, as the first coil model had, gives 1.0 at both ends and
# fails here.
test coil-skin-2 {resistance at 2 GHz is sqrt(2/5) of that at 5 GHz within 1.5%} -body {
    set ratio [expr {[dict get $measures coil_r_ohm_f2] / [dict get $measures coil_r_ohm_f5]}]
    expr {abs($ratio / sqrt(0.4) - 1.0) < 0.015}
} -result 1

test coil-skin-8 {resistance at 8 GHz is sqrt(8/5) of that at 5 GHz within 1.5%} -body {
    set ratio [expr {[dict get $measures coil_r_ohm_f8] / [dict get $measures coil_r_ohm_f5]}]
    expr {abs($ratio / sqrt(1.6) - 1.0) < 0.015}
} -result 1

# ----------------------------------------------------------------------------
# Equation script against the model
# ----------------------------------------------------------------------------

foreach ghz {2 5 8} {
    test coil-equations-$ghz "equation coil equals the ngspice coil at $ghz GHz" -body {
        lassign [lattice::coil_impedance 1.8e-9 12.0 5.0e9 [dict get $omega_of $ghz]] r x
        expr {abs($r / [dict get $measures coil_r_ohm_f$ghz] - 1.0) < 1e-4 &&
              abs($x / [dict get $measures coil_x_ohm_f$ghz] - 1.0) < 1e-4}
    } -result 1
}

test coil-equations-lossless {coil_q of 0 is a lossless coil} -body {
    lattice::coil_impedance 1.8e-9 0 5.0e9 1.0e10
} -result {0.0 18.0}

cleanupTests
