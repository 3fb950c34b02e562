# ============================================================================
# flow.test    Known answers for the flow script's readers
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow.tcl]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# makeFile ends each case with a newline and removes it afterwards.
proc write_case {name text} {
    return [makeFile $text $name]
}

set route_metrics {{
  "detailedroute__route__drc_errors__iter:0": 12,
  "detailedroute__route__drc_errors": 3,
  "detailedroute__antenna__violating__nets": 0,
  "finish__design__core__area": 9434.88
}}

set empty_database {<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories>
  <category>
   <name>M1.b</name>
  </category>
 </categories>
 <items>
 </items>
</report-database>
}

set marked_database {<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <items>
  <item>
   <category>'M1.b'</category>
   <values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values>
  </item>
  <item>
   <category>'V1.c1'</category>
   <values><value>polygon: (0,0;0,1;1,1;1,0)</value></values>
  </item>
 </items>
</report-database>
}

# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------

test metric-1 {final count, not the first pass's} -body {
    flow::metric_count [write_case route.json $route_metrics] detailedroute__route__drc_errors
} -result 3

test metric-2 {zero read as zero} -body {
    flow::metric_count [write_case route.json $route_metrics] detailedroute__antenna__violating__nets
} -result 0

test metric-3 {missing key fails} -body {
    flow::metric_count [write_case route.json $route_metrics] detailedroute__antenna__violating__pins
} -returnCodes error -match glob -result {no detailedroute__antenna__violating__pins in *}

test metric-4 {area is no count} -body {
    flow::metric_count [write_case route.json $route_metrics] finish__design__core__area
} -returnCodes error -match glob -result {*is not a count: 9434.88}

test metric-5 {missing file fails} -body {
    flow::metric_count [file join [temporaryDirectory] none.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {* is missing}

test metric-6 {garbled JSON fails} -body {
    flow::metric_count [write_case garbled.json "\{\"detailedroute__route__drc_errors\": "] detailedroute__route__drc_errors
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# KLayout markers
# ----------------------------------------------------------------------------

test markers-1 {categories without items count zero} -body {
    tables::marker_count [write_case empty.lyrdb $empty_database]
} -result 0

test markers-2 {two markers} -body {
    tables::marker_count [write_case marked.lyrdb $marked_database]
} -result 2

test markers-3 {empty items element} -body {
    tables::marker_count [write_case short.lyrdb "<report-database>\n <items/>\n</report-database>\n"]
} -result 0

test markers-4 {database cut short fails} -body {
    tables::marker_count [write_case cut.lyrdb [string range $marked_database 0 120]]
} -returnCodes error -match glob -result {report database cut short: *}

test markers-5 {no items section fails} -body {
    tables::marker_count [write_case bare.lyrdb "<report-database>\n</report-database>\n"]
} -returnCodes error -match glob -result {no items section in *}

# ----------------------------------------------------------------------------
# Slack and figures
# ----------------------------------------------------------------------------

test slack-1 {both figures read} -body {
    flow::slack_figures "setup_slack_ns = 0.673226\nhold_slack_ns = -0.012500\n"
} -result {setup_slack_ns 0.673226 hold_slack_ns -0.012500}

test slack-2 {missing hold fails} -body {
    flow::slack_figures "setup_slack_ns = 0.673226\n"
} -returnCodes error -result {hold_slack_ns printed 0 times by the slack script}

test slack-3 {repeated figure fails} -body {
    flow::slack_figures "setup_slack_ns = 0.6\nsetup_slack_ns = 0.7\nhold_slack_ns = 0.1\n"
} -returnCodes error -result {setup_slack_ns printed 2 times by the slack script}

test slack-4 {garbled number fails} -body {
    flow::slack_figures "setup_slack_ns = 0.6x\nhold_slack_ns = 0.1\n"
} -returnCodes error -result {setup_slack_ns is not a number: 0.6x}

test slack-5 {endless slack fails} -body {
    flow::slack_figures "setup_slack_ns = 1e+30\nhold_slack_ns = 0.1\n"
} -returnCodes error -result {setup_slack_ns of 1e+30 ns times no path}

test figures-1 {worst of slow then fast} -body {
    flow::figures 1 2 4 {0.5 -0.25} {0.125 0.75}
} -result {violations 7 setup_slack_ns -0.25 hold_slack_ns 0.125}

test figures-2 {worst of fast then slow} -body {
    flow::figures 0 0 0 {-0.25 0.5} {0.75 0.125}
} -result {violations 0 setup_slack_ns -0.25 hold_slack_ns 0.125}

test figures-3 {a corner without slack fails} -body {
    flow::figures 0 0 0 {0.5} {}
} -returnCodes error -match glob -result {slack missing at some corner*}

# tcltest exits 0 on failures, and make needs the status.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
