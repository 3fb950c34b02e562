# ============================================================================
# antenna.tcl    Kit antenna deck on every drawn block
# ============================================================================

source [file join [file dirname [info script]] tables.tcl]

namespace eval antenna {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Drawn blocks, one Magic script each in layout/ beside the shared draw.tcl
proc antenna::blocks {root} {
    set blocks {}
    foreach script [lsort [glob -nocomplain -directory [file join $root layout] *.tcl]] {
        set block [file rootname [file tail $script]]
        if {$block ne "draw"} {
            lappend blocks $block
        }
    }
    if {[llength $blocks] == 0} {
        error "antenna: no layout scripts in [file join $root layout]"
    }
    return $blocks
}

# Antenna markers of one report
# A report must come from the antenna deck, for the block named, or the
# count is not read as a pass.
proc antenna::violations {path block} {
    set text [tables::read_file $path]
    if {![regexp {antenna\.drc} $text]} {
        error "antenna: $path is not a report of the antenna deck"
    }
    if {![regexp "<top-cell>$block</top-cell>" $text]} {
        error "antenna: $path is not a report on $block"
    }
    return [tables::marker_count $path]
}

# One block through the kit's deck
# run_drc.py exits 1 on markers, so its status is held to the count.
proc antenna::check {gds block folder} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file exists $gds]} {
        error "antenna: no GDS at $gds"
    }
    file delete -force $folder
    file mkdir $folder

    set log [file join $folder run_drc.log]
    set status [catch {exec $python $deck --path=$gds --topcell=$block \
        --run_dir=$folder --mp=1 --antenna_only >& $log}]
    set report [file join $folder [file rootname [file tail $gds]]_${block}_antenna.lyrdb]
    if {![file exists $report]} {
        error "antenna: run_drc.py wrote no report for $block, see $log"
    }
    set markers [antenna::violations $report $block]
    if {$status && $markers == 0} {
        error "antenna: run_drc.py failed on $block with no markers, see $log"
    }
    if {!$status && $markers > 0} {
        error "antenna: run_drc.py passed $block with $markers markers in $report"
    }
    return $markers
}

proc antenna::main {} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build antenna]
    }

    set total 0
    foreach block [antenna::blocks $root] {
        set gds [file join $root build layout $block.gds]
        set count [antenna::check $gds $block [file join $work antenna_$block]]
        puts "antenna_violations_$block = $count"
        incr total $count
    }
    puts "antenna_violations = $total"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {antenna::main} message]} {
        puts stderr $message
        exit 1
    }
}
