# ============================================================================
# model_table.tcl    Writes the model's agreement table of a sign-off run
# ============================================================================

# Usage: tclsh model/model_table.tcl RUN FILE
# RUN is the folder of a whole `signoff run signoff/narvik.toml`. The model
# bench's printed figures at each corner replace the lines between the model
# markers of FILE as an RST list-table.

source [file join [file dirname [info script]] .. meas tables.tcl]
source [file join [file dirname [info script]] .. meas measlib.tcl]

namespace eval model_table {
    variable corners {tt slow_hot slow_hot_bcs slow_cold fast_cold fast_hot}
    variable begin   ".. model-start"
    variable end     ".. model-end"

    # columns: figure, heading, format
    variable columns {
        dphi_err_deg     {Phase difference against transistors at 5 GHz (deg)}   %.2g
        gain_err_db      {Sdd21 against transistors, 2, 5, 8 GHz (dB)}           %.4f
        phase_err_deg    {Model phase difference less 180, 2 to 8 GHz (deg)}    %.2g
        s21_min_db       {Model lowest Sdd21, 2 to 8 GHz (dB)}                   %.2f
        latency_rise_ns  {Latency, STATE rising (ns)}                            %.3f
        latency_fall_ns  {Latency, STATE falling (ns)}                           %.3f
        coil_x1_nh       {Fitted coil, first cross arm (nH)}                     %.4f
    }
}

# Figures of one corner from the model bench's log
proc model_table::corner_figures {run corner} {
    variable columns
    set log [file join $run spec model $corner command.log]
    set values [measlib::read_log $log]
    set names {}
    foreach {figure heading format} $columns {
        lappend names $figure
    }
    return [measlib::require $values $names]
}

# Lines of the list-table
proc model_table::lines {run} {
    variable corners
    variable columns
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    set heading "   * - corner"
    lappend lines $heading
    foreach {figure words format} $columns {
        lappend lines "     - $words"
    }
    foreach corner $corners {
        set figures [corner_figures $run $corner]
        lappend lines "   * - $corner"
        foreach {figure words format} $columns {
            lappend lines "     - [format $format [dict get $figures $figure]]"
        }
    }
    return $lines
}

proc model_table::main {arguments} {
    variable begin
    variable end
    lassign $arguments run target
    if {$target eq ""} {
        error "usage: tclsh model/model_table.tcl RUN FILE"
    }
    tables::replace_between $target $begin $end [concat [list ""] [lines $run] [list ""]]
    puts "model_table: $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_table::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
