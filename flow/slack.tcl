# ============================================================================
# slack.tcl    Worst setup and hold slack of the routed block
# ============================================================================

# One corner is loaded in each run of the timer, because with several a generated
# clock's latency mixes them (slow data against a fast strobe).

# routed block and its parasitics
foreach liberty $::env(SLACK_LIBERTY) {
    read_liberty $liberty
}
read_db      [file join $::env(SLACK_RESULTS) 6_final.odb]
set ::clock_tree_built 1
read_sdc     $::env(SLACK_SDC)
read_spef    [file join $::env(SLACK_RESULTS) 6_final.spef]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# every driven net annotated
# The tree builder's dummy loads drive nothing and are left out of the SPEF.
set annotation [file rootname $::env(SLACK_REPORT)]_parasitics.rpt
report_parasitic_annotation -report_unannotated > $annotation
set channel [open $annotation r]
set lines [split [read $channel] \n]
close $channel
set section ""
set counted 0
foreach line $lines {
    if {[regexp {^Found (\d+) unannotated drivers} $line -> count]} {
        set section unannotated
        incr counted
    } elseif {[regexp {^Found (\d+) partially unannotated drivers} $line -> count]} {
        set section partial
        incr counted
        if {$count > 0} {
            error "$count drivers partly annotated, see $annotation"
        }
    } elseif {$section eq "unannotated" && [string trim $line] ne ""} {
        # get_nets gives NULL for a pin with no net.
        set net [get_nets -quiet -of_objects [get_pins [string trim $line]]]
        if {$net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
            error "[string trim $line] drives loads with no parasitics"
        }
    }
}
if {$counted != 2} {
    error "parasitic annotation report unread: $annotation"
}

# constraints complete
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked points"
}

# sdo flop on the falling edge
set sdo_clocks [lmap clock [get_property [get_pins {sdo$*/CLK}] clocks] {get_name $clock}]
if {$sdo_clocks ne "sclk_inverted"} {
    error "sdo flop clocked by {$sdo_clocks}, not sclk_inverted alone"
}

# paths for the record
set report $::env(SLACK_REPORT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_checks -through [get_pins {sdo$*/D}] -format full_clock_expanded -digits 3 >> $report

# figures
puts [format "setup_slack_ns = %.6f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.6f"  [sta::worst_slack -min]]
