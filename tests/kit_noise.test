# ============================================================================
# kit_noise.test    Kit rppd noise against 4kTR in ngspice
# ============================================================================

# The noise figure of the chain is trusted only while the kit's resistors make
# their thermal noise. A missing ngspice, kit or OSDI model fails these cases.

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root meas measlib.tcl]

# One run of the rppd case at a temperature
proc rppd_run {celsius} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [file join [temporaryDirectory] rppd_[pid]_$celsius]
    file mkdir $folder

    # models and OSDI
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "osdi '[file join $kit osdi psp103.osdi]'"
    puts $channel "osdi '[file join $kit osdi r3_cmc.osdi]'"
    close $channel
    set channel [open [file join $::cases rppd_noise.sp] r]
    set deck [read $channel]
    close $channel
    set header ".lib [file join $kit models cornerRES.lib] res_typ\n.temp $celsius\n"
    set deck [string map [list "\n.control" "\n$header.control"] $deck]
    set channel [open [file join $folder rppd.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set log [file join $folder rppd.log]
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b rppd.sp > $log 2>@1
        set measures [measlib::require [measlib::read_log $log] {rppd_ohm noise_v2}]
    } finally {
        cd $here
        file delete -force $folder
    }
    set kelvin [expr {$celsius + 273.15}]
    set expected [expr {4.0 * 1.380649e-23 * $kelvin * [dict get $measures rppd_ohm]}]
    return [expr {[dict get $measures noise_v2] / $expected}]
}

test rppd-noise-1 {rppd makes 4kTR at 27 C} -body {
    expr {abs([rppd_run 27] - 1.0) < 5e-3}
} -result 1

test rppd-noise-2 {rppd makes 4kTR at 85 C} -body {
    expr {abs([rppd_run 85] - 1.0) < 5e-3}
} -result 1

cleanupTests
