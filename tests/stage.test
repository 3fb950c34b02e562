# ============================================================================
# stage.test    Known answers for the stage bench's script
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, away from the sources
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root meas stage.tcl]

# Log text helpers
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
proc write_log {text} {
    set path [file join [temporaryDirectory] stage_[pid].log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
proc values_of_text {text} {
    set path [write_log $text]
    set values [measlib::read_log $path]
    file delete $path
    return $values
}
proc case_values {name} {
    return [values_of_text [case_text $name]]
}
proc figure {figures name} {
    return [format %.6f [dict get $figures $name]]
}

# The hand-written cases hold the three points of the stage budget alone, so
# the script reads them on that grid; the deck's own grid is restored after.
proc on_three_points {script} {
    set step $::stage::step_mhz
    set ::stage::step_mhz 3000
    set status [catch {uplevel 1 $script} result options]
    set ::stage::step_mhz $step
    return -options $options $result
}

# Full-grid log of the deck's names
# Every stage but the LNA core is flat; the LNA core falls by slope dB per
# GHz from 9 dB at 2 GHz, so Sdd21 falls from 6 dB by the same slope.
proc full_log {slope_zero slope_one} {
    set text "No. of Data Rows : 61\n"
    foreach state {0 1} slope [list $slope_zero $slope_one] {
        foreach mhz [stage::grid] {
            set core [expr {9.0 - $slope * ($mhz - 2000) / 1000.0}]
            set parts [dict create source 0.5 input_network 1.5 lna_core $core \
                output_coil -0.5 lattice -1.5 buffer -3.0]
            set total 0.0
            dict for {name value} $parts {
                append text [format "%-20s= %.6e\n" ${name}_db_s${state}_f$mhz $value]
                set total [expr {$total + $value}]
            }
            append text [format "%-20s= %.6e\n" s21_db_s${state}_f$mhz $total]
        }
    }
    return $text
}

# Post script's status and output on a log text
proc run_post {text} {
    set path [write_log $text]
    set status [catch {exec [info nameofexecutable] [file join $::root meas stage.tcl] $path} output options]
    file delete $path
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test stage-known-1 {flatness, lowest and highest Sdd21 of the worse state} -body {
    on_three_points {
        set figures [stage::figures [case_values stage_known.txt]]
    }
    list [figure $figures gain_flatness_db] [figure $figures s21_min_db] [figure $figures s21_max_db] \
         [figure $figures gain_flatness_s0_db] [figure $figures gain_flatness_s1_db]
} -result {6.800000 -0.500000 6.300000 6.500000 6.800000}

test stage-known-2 {each stage's ratio and Sdd21 at 2, 5 and 8 GHz} -body {
    on_three_points {
        set figures [stage::figures [case_values stage_known.txt]]
    }
    list [figure $figures stage_input_network_s0_f5000_db] \
         [figure $figures stage_lna_core_s1_f2000_db] \
         [figure $figures stage_output_coil_s0_f8000_db] \
         [figure $figures stage_lattice_s1_f5000_db] \
         [figure $figures stage_buffer_s1_f8000_db] \
         [figure $figures stage_source_s0_f2000_db] \
         [figure $figures s21_s0_f2000_db] \
         [figure $figures s21_s1_f8000_db]
} -result {3.000000 8.800000 -2.000000 -0.500000 -5.500000 0.500000 6.500000 -0.500000}

test stage-known-3 {every stage of both states at the three points is printed} -body {
    on_three_points {
        set figures [stage::figures [case_values stage_known.txt]]
    }
    set missing {}
    foreach state {0 1} {
        foreach name {input_network lna_core output_coil lattice buffer source} {
            foreach mhz {2000 5000 8000} {
                if {![dict exists $figures stage_${name}_s${state}_f${mhz}_db]} {
                    lappend missing stage_${name}_s${state}_f${mhz}_db
                }
            }
        }
        foreach mhz {2000 5000 8000} {
            if {![dict exists $figures s21_s${state}_f${mhz}_db]} {
                lappend missing s21_s${state}_f${mhz}_db
            }
        }
    }
    list $missing [dict size $figures]
} -result {{} 47}

test stage-order-1 {swapped states give the same worse state's figures} -body {
    set swapped [string map {_s0_ _s1_ _s1_ _s0_} [case_text stage_known.txt]]
    on_three_points {
        set figures [stage::figures [values_of_text $swapped]]
    }
    list [figure $figures gain_flatness_db] [figure $figures s21_min_db] [figure $figures s21_max_db] \
         [figure $figures gain_flatness_s0_db] [figure $figures gain_flatness_s1_db]
} -result {6.800000 -0.500000 6.300000 6.800000 6.500000}

# ----------------------------------------------------------------------------
# Refused logs
# ----------------------------------------------------------------------------

test stage-missing-1 {a missing measure is refused} -body {
    on_three_points {
        stage::figures [case_values stage_missing.txt]
    }
} -returnCodes error -match glob -result {*missing measure lattice_db_s1_f5000*}

test stage-repeated-1 {a measure printed twice is refused} -body {
    on_three_points {
        stage::figures [case_values stage_repeated.txt]
    }
} -returnCodes error -match glob -result {*measure buffer_db_s0_f8000 printed 2 times*}

test stage-failed-1 {a failed measure fails the read} -body {
    set text [case_text stage_known.txt]
    append text " meas ac lattice_db_s1_f8000 find lattice_db at=8.000000e+09 failed!\n"
    values_of_text $text
} -returnCodes error -match glob -result {*failed measure*}

test stage-garbled-1 {an unparsed value is refused} -body {
    set text [string map {"s21_db_s0_f5000     =  4.500000e+00" "s21_db_s0_f5000     =  nan"} \
        [case_text stage_known.txt]]
    on_three_points {
        stage::figures [values_of_text $text]
    }
} -returnCodes error -match glob -result {*unparsed value 'nan' for measure s21_db_s0_f5000*}

test stage-sum-1 {stages that do not add up to Sdd21 are refused} -body {
    set text [string map {"lattice_db_s0_f5000 = -5.000000e-01" "lattice_db_s0_f5000 = -1.500000e+00"} \
        [case_text stage_known.txt]]
    on_three_points {
        stage::figures [values_of_text $text]
    }
} -returnCodes error -match glob -result {*add up*state 0, 5000 MHz*}

# ----------------------------------------------------------------------------
# The deck's grid and the post script
# ----------------------------------------------------------------------------

test stage-grid-1 {the script's grid is the deck's} -body {
    set channel [open [file join $root bench stage.sp] r]
    set deck [read $channel]
    close $channel
    list [llength [stage::grid]] [lindex [stage::grid] 0] [lindex [stage::grid] end] \
         [llength [stage::expected]] \
         [regexp {\n\s*ac lin 61 2e9 8e9\s*\n} $deck] \
         [regexp {\n\s*while k < 61\s*\n} $deck] \
         [regexp {\n\s*let fmhz = 2000 \+ 100 \* k\s*\n} $deck]
} -result {61 2000 8000 854 1 1 1}

test stage-post-1 {the post script prints the known flatness of a full log} -body {
    lassign [run_post [full_log 1.0 1.1]] code output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code [figure $figures gain_flatness_db] [figure $figures s21_min_db] [figure $figures s21_max_db] \
         [figure $figures stage_lna_core_s1_f5000_db] [figure $figures s21_s0_f8000_db]
} -result {0 6.600000 -0.600000 6.000000 5.700000 0.000000}

test stage-post-2 {a repeated measure fails the post script} -body {
    set text [full_log 1.0 1.1]
    append text "lna_core_db_s1_f7000= 3.500000e+00\n"
    lassign [run_post $text] code output
    list [expr {$code != 0}] [string match {*lna_core_db_s1_f7000 printed 2 times*} $output]
} -result {1 1}

test stage-post-3 {a missing measure fails the post script} -body {
    set text [regsub -line {^buffer_db_s0_f3300 .*\n} [full_log 1.0 1.1] ""]
    lassign [run_post $text] code output
    list [expr {$code != 0}] [string match {*missing measure buffer_db_s0_f3300*} $output]
} -result {1 1}

test stage-post-4 {a missing log fails the post script} -body {
    exec [info nameofexecutable] [file join $root meas stage.tcl] [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {*no log at*}

cleanupTests
