# ============================================================================
# footprint.test    Known answers for the coil footprint estimate
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root meas footprint.tcl]

# kit defaults
# The kit's inductor2 cell estimates 33.303 pH at one turn and its least
# inner distance, and inductor3 221.5 pH at two turns.
test kit-inductor2 {one turn at the kit's least inner distance} -body {
    set henry [footprint::wheeler 1 2.0 2.1 [footprint::least_inner 1]]
    list [footprint::least_inner 1] [expr {abs($henry / 33.303e-12 - 1.0) < 0.01}]
} -result {14.74 1}

test kit-inductor3 {two turns at the kit's least inner distance} -body {
    set henry [footprint::wheeler 2 2.0 2.1 [footprint::least_inner 2]]
    expr {abs($henry / 221.5e-12 - 1.0) < 0.03}
} -result 1

# inverse
test solve-inverse {the solved octagon gives the inductance asked for} -body {
    lassign [footprint::coil 1.8e-9] turns inner outer
    set henry [footprint::wheeler $turns 2.0 2.1 $inner]
    list [expr {abs($henry / 1.8e-9 - 1.0) < 1e-9}] [expr {$outer > $inner}]
} -result {1 1}

test solve-smallest {no other turn count gives a smaller octagon} -body {
    lassign [footprint::coil 2.4e-9] turns inner outer
    set smaller 0
    for {set other 1} {$other <= 6} {incr other} {
        set candidate [footprint::solve_inner 2.4e-9 $other]
        if {$candidate ne "" && [footprint::outer $other 2.0 2.1 $candidate] < $outer - 1e-9} {
            incr smaller
        }
    }
    set smaller
} -result 0

# refusals
test refuse-zero {a coil of no inductance is refused} -body {
    footprint::coil 0.0
} -returnCodes error -match glob -result {*is not positive*}

test refuse-garbled {an unreadable coil line is refused} -body {
    footprint::coils_of [file join $cases footprint_garbled.sp]
} -returnCodes error -match glob -result {*unparsed coil line*}

test refuse-box {a Magic log without a box is refused} -body {
    footprint::block_size [file join $cases footprint_garbled.sp]
} -returnCodes error -match glob -result {*reports no box*}

cleanupTests
