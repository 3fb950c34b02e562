# ============================================================================
# flow.tcl    Takes phase_ctrl through the stock OpenROAD flow
# ============================================================================

# A step that fails, or a count or slack that can't be read, ends the run
# with exit 1 and no figures.

package require json
source [file join [file dirname [info script]] .. meas tables.tcl]

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable seed 17
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# One metric of a stage's JSON, a number.
proc flow::metric {path key} {
    set metrics [json::json2dict [tables::read_file $path]]
    if {![dict exists $metrics $key]} {
        error "no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$key in $path is not a number: $value"
    }
    return $value
}

# One metric that counts, a whole number from zero up.
proc flow::metric_count {path key} {
    set value [metric $path $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$key in $path is not a count: $value"
    }
    return $value
}

# The slack script's figures, each exactly once.
proc flow::slack_figures {text} {
    set figures [dict create]
    foreach name {setup_slack_ns hold_slack_ns} {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "$name printed [expr {[llength $values] / 2}] times by the slack script"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        # An endless slack means that no path was timed.
        if {abs($value) > 1000.0} {
            error "$name of $value ns times no path"
        }
        dict set figures $name $value
    }
    return $figures
}

# The bench's three figures, worst of the corners.
proc flow::figures {routing antenna drc setup hold} {
    if {[llength $setup] == 0 || [llength $setup] != [llength $hold]} {
        error "slack missing at some corner: setup {$setup}, hold {$hold}"
    }
    return [dict create \
        violations     [expr {$routing + $antenna + $drc}] \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns  [tcl::mathfunc::min {*}$hold]]
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# The flow's own make, with its output kept in a log.
proc flow::make {work arguments targets log} {
    variable root
    variable seed
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 OR_SEED=$seed {*}$arguments {*}$targets]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [tables::read_file $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        error "make $targets failed, see $log"
    }
}

# Values of the flow's own variables, from its print target.
proc flow::variables {work arguments names} {
    set log [file join $work variables.log]
    make $work $arguments [lmap name $names {string cat print- $name}] $log
    set values [dict create]
    foreach line [split [tables::read_file $log] \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow gives no $name"
        }
    }
    return $values
}

# The kit's KLayout deck on the final GDS, with its main, extra and antenna
# rules, on one thread. Density is left to the chip, because the block has
# no fill of its own. The GDS is checked as streamed. Its ports lie on the
# kit's pin datatype, which the deck's Pin rules hold inside drawn metal, so
# a copy of them onto drawn metal would hide those rules' markers.
proc flow::kit_drc {gds folder} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    file delete -force $folder
    file mkdir $folder

    # run_drc.py exits 1 on markers, so its status is held to the count.
    # Its --density_thr sets KLayout's threads for every deck, not only for
    # density, and defaults to all cores. At eight threads KLayout crashed
    # on leaving the extra-rules deck.
    set log [file join $folder run_drc.log]
    set status [catch {exec $python $deck --path=$gds --topcell=phase_ctrl \
        --run_dir=$folder --mp=1 --density_thr=1 --no_density --antenna >& $log}]
    set report [file join $folder [file rootname [file tail $gds]]_phase_ctrl_full.lyrdb]
    set markers [tables::marker_count $report]
    if {$status && $markers == 0} {
        error "run_drc.py failed with no markers, see $log"
    }
    if {!$status && $markers > 0} {
        error "run_drc.py passed with $markers markers in $report"
    }
    return $markers
}

# Worst slack at one corner, one Liberty loaded.
proc flow::slack {work results liberty corner} {
    variable root
    set ::env(SLACK_CORNER)  $corner
    set ::env(SLACK_LIBERTY) $liberty
    set ::env(SLACK_RESULTS) $results
    set ::env(SLACK_SDC)     [file join $root flow constraint.sdc]
    set ::env(SLACK_REPORT)  [file join $work timing_$corner.rpt]
    set log [file join $work slack_$corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash [file join $root flow slack.tcl] >& $log}]} {
        puts stderr [tables::read_file $log]
        error "slack check failed at $corner"
    }
    return [slack_figures [tables::read_file $log]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc flow::main {arguments} {
    variable root

    # NAME=VALUE settings for the flow's make
    foreach argument $arguments {
        if {![regexp {^[A-Z_0-9]+=} $argument]} {
            error "not a NAME=VALUE: $argument"
        }
    }

    # tools and folders
    # abc hangs with a long TMPDIR. A make above this script would hand its
    # own command-line variables down to the flow's make through MAKEFLAGS.
    set ::env(TMPDIR) /tmp
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    if {![info exists ::env(FLOW_HOME)]} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # run folder, signoff's own when it runs the bench
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    foreach folder {results logs reports objects drc} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    cd $work

    # stock flow
    set names  {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}
    set paths  [variables $work $arguments $names]
    set start  [clock seconds]
    make $work $arguments finish [file join $work flow.log]
    set wall   [expr {[clock seconds] - $start}]
    set results [dict get $paths RESULTS_DIR]
    set logs    [dict get $paths LOG_DIR]

    # violations
    # Routing DRC is the detailed router's count after its last pass, and
    # antenna the nets that its closing check_antennas finds, both from the
    # route step's metrics. DRC is the kit's deck on the final GDS.
    set route_json [file join $logs 5_2_route.json]
    set routing [metric_count $route_json detailedroute__route__drc_errors]
    set antenna [metric_count $route_json detailedroute__antenna__violating__nets]
    set drc     [kit_drc [file join $results 6_final.gds] [file join $work drc]]

    # slack at each corner
    set setup {}
    set hold  {}
    foreach corner {slow fast} {
        set liberty [dict get $paths [string toupper $corner]_LIB_FILES]
        set figures [slack $work $results $liberty $corner]
        lappend setup [dict get $figures setup_slack_ns]
        lappend hold  [dict get $figures hold_slack_ns]
        puts "$corner corner, setup slack [dict get $figures setup_slack_ns] ns, hold slack [dict get $figures hold_slack_ns] ns"
    }

    # size
    set report_json [file join $logs 6_report.json]
    set cells [metric_count $report_json finish__design__instance__count]
    set die   [metric $report_json finish__design__die__area]
    set core  [metric $report_json finish__design__core__area]
    puts "routing $routing, antenna $antenna, kit DRC $drc"
    puts "$cells cells, die $die um2, core $core um2, flow wall time $wall s"

    # figures
    dict for {name value} [figures $routing $antenna $drc $setup $hold] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
