# ============================================================================
# linearity.tcl    Input compression and intercept from the transients
# ============================================================================

source [file join [file dirname [info script]] measlib.tcl]

namespace eval linearity {
    variable tone_hz          5.0e9
    variable upper_hz         5.1e9
    variable step_count       9
    variable step_s           2e-9
    variable settle_s         1e-9
    variable two_tone_start_s 2e-9
    variable two_tone_s       10e-9
    variable source_ohm       100.0
    variable compression_db   1.0
    variable backoff_db       20.0
    variable floor_margin_db  40.0
    variable steps_table      linearity_steps.txt
    variable two_tone_table   linearity_two_tone.txt
}

# Names the deck must print
proc linearity::expected {} {
    return {step_count step_s settle_s two_tone_start_s two_tone_s}
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Read a wrdata table of time, EMF and output
# Returns three lists. A missing file, a header other than the deck's, a row
# of other than three numbers, or a time that does not rise stops the read.
proc linearity::read_table {path} {
    set table [measlib::read_columns $path {emf output}]
    set header [concat time [lrange [dict keys $table] 1 end]]
    if {$header ne {time emf output}} {
        error "linearity: $path has header '$header', expected 'time emf output'"
    }
    set times [dict get $table scale]
    if {[llength $times] < 2} {
        error "linearity: $path has no rows"
    }
    set last -Inf
    foreach time $times {
        if {$time <= $last} {
            error "linearity: time $time in $path does not rise"
        }
        set last $time
    }
    return [list $times [dict get $table emf] [dict get $table output]]
}

# ----------------------------------------------------------------------------
# Fourier amplitudes
# ----------------------------------------------------------------------------

# Value of a piecewise-linear record at a time
proc linearity::value_at {times values index time} {
    set ta [lindex $times $index]
    set tb [lindex $times [expr {$index + 1}]]
    set va [lindex $values $index]
    set vb [lindex $values [expr {$index + 1}]]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# Peak amplitudes at some frequencies over a window
# The record is taken as linear between its points and each segment's
# product with exp(-j w t) is integrated exactly, so unequal time steps
# leave no error beyond the interpolation's. The window must hold whole
# periods of every frequency, or a tone leaks into the others' bins.
proc linearity::amplitudes {times values start finish frequencies} {
    set count [llength $times]
    if {$start < [lindex $times 0] - 1e-15 || $finish > [lindex $times end] + 1e-15} {
        error [format "linearity: window %.4g to %.4g ns lies outside the record of %.4g to %.4g ns" \
            [expr {$start * 1e9}] [expr {$finish * 1e9}] [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]
    }
    set pi [expr {acos(-1.0)}]
    foreach frequency $frequencies {
        set cycles [expr {$frequency * ($finish - $start)}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            error "linearity: window holds $cycles periods of $frequency Hz"
        }
    }

    # points of the window, its ends interpolated
    set first 0
    while {$first < $count - 1 && [lindex $times [expr {$first + 1}]] <= $start} {
        incr first
    }
    set points_t [list $start]
    set points_v [list [linearity::value_at $times $values [expr {min($first, $count - 2)}] $start]]
    set index [expr {$first + 1}]
    while {$index < $count && [lindex $times $index] < $finish} {
        if {[lindex $times $index] > $start} {
            lappend points_t [lindex $times $index]
            lappend points_v [lindex $values $index]
        }
        incr index
    }
    lappend points_t $finish
    lappend points_v [linearity::value_at $times $values [expr {min($index - 1, $count - 2)}] $finish]
    if {[llength $points_t] < 8} {
        error "linearity: window from [expr {$start * 1e9}] ns holds [llength $points_t] points"
    }

    # exact integral of each segment
    # On a segment v = va + s (t - ta), and the antiderivative of
    # v exp(-j w t) is exp(-j w t) (j v / w + s / w^2).
    set result {}
    set width [expr {$finish - $start}]
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set real 0.0
        set imaginary 0.0
        set last [expr {[llength $points_t] - 1}]
        for {set k 0} {$k < $last} {incr k} {
            set ta [lindex $points_t $k]
            set tb [lindex $points_t [expr {$k + 1}]]
            set va [lindex $points_v $k]
            set vb [lindex $points_v [expr {$k + 1}]]
            set slope [expr {($vb - $va) / ($tb - $ta)}]
            foreach time [list $tb $ta] value [list $vb $va] sign {1.0 -1.0} {
                # exp(-j w t) (s / w^2 + j v / w)
                set c [expr {cos($omega * $time)}]
                set d [expr {-sin($omega * $time)}]
                set p [expr {$slope / ($omega * $omega)}]
                set q [expr {$value / $omega}]
                set real      [expr {$real + $sign * ($c * $p - $d * $q)}]
                set imaginary [expr {$imaginary + $sign * ($c * $q + $d * $p)}]
            }
        }
        lappend result [expr {2.0 * hypot($real, $imaginary) / $width}]
    }
    return $result
}

# Available power in dBm of an open-circuit differential peak
proc linearity::available_dbm {peak} {
    variable source_ohm
    if {$peak <= 0.0} {
        error "linearity: no source tone"
    }
    return [expr {10.0 * log10($peak * $peak / (8.0 * $source_ohm) / 1e-3)}]
}

# Level ratio in dB
proc linearity::db {numerator denominator} {
    if {$numerator <= 0.0 || $denominator <= 0.0} {
        error "linearity: zero amplitude in a level ratio"
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

# Input level and gain of each step
# Each step's first settle_s is left out, and the rest holds whole periods
# of the tone.
proc linearity::steps {table} {
    variable tone_hz
    variable step_count
    variable step_s
    variable settle_s
    lassign $table times sources outputs
    set steps {}
    for {set step 0} {$step < $step_count} {incr step} {
        set start  [expr {$step * $step_s + $settle_s}]
        set finish [expr {($step + 1) * $step_s}]
        set source [lindex [linearity::amplitudes $times $sources $start $finish $tone_hz] 0]
        set output [lindex [linearity::amplitudes $times $outputs $start $finish $tone_hz] 0]
        lappend steps [list [linearity::available_dbm $source] [linearity::db $output $source]]
    }
    return $steps
}

# Input 1 dB compression point in dBm
# The first step is the small-signal gain. The point lies between the first
# step compressed by 1 dB and the one before it, linear in dB.
proc linearity::compression_point {steps} {
    variable compression_db
    if {[llength $steps] < 2} {
        error "linearity: fewer than two steps"
    }
    lassign [lindex $steps 0] previous_dbm small_signal_db
    set previous_drop 0.0
    foreach step [lrange $steps 1 end] {
        lassign $step level_dbm gain_db
        if {$level_dbm <= $previous_dbm} {
            error "linearity: step at $level_dbm dBm does not rise from $previous_dbm dBm"
        }
        set drop [expr {$small_signal_db - $gain_db}]
        if {$drop >= $compression_db} {
            set fraction [expr {($compression_db - $previous_drop) / ($drop - $previous_drop)}]
            return [expr {$previous_dbm + $fraction * ($level_dbm - $previous_dbm)}]
        }
        set previous_dbm  $level_dbm
        set previous_drop $drop
    }
    error [format "linearity: the sweep never compresses by %.3g dB, %.4g dB at most up to %.4g dBm" \
        $compression_db $previous_drop $previous_dbm]
}

# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

# Intercept figures of the two-tone window
# IIP3 = P_in + (P_fund_out - P_im3_out) / 2 on each side, each product with
# the tone next to it. The source's own content at a product's frequency is
# the floor of the record and of this transform. Unequal time steps raise
# the chain's error at the product about 17 dB above that floor (floor at
# -95 dBc, product moved by 1.8 dB, with reltol 1e-5), so a product less
# than 40 dB above the floor is no figure.
proc linearity::intercept {table} {
    variable tone_hz
    variable upper_hz
    variable two_tone_start_s
    variable two_tone_s
    variable floor_margin_db
    lassign $table times sources outputs
    set lower_im3 [expr {2.0 * $tone_hz - $upper_hz}]
    set upper_im3 [expr {2.0 * $upper_hz - $tone_hz}]
    set frequencies [list $tone_hz $upper_hz $lower_im3 $upper_im3]
    set start  $two_tone_start_s
    set finish [expr {$two_tone_start_s + $two_tone_s}]
    lassign [linearity::amplitudes $times $sources $start $finish $frequencies] source_low source_high source_im3_low source_im3_high
    lassign [linearity::amplitudes $times $outputs $start $finish $frequencies] output_low output_high im3_low im3_high

    set figures [dict create]
    foreach side {low high} source [list $source_low $source_high] output [list $output_low $output_high] \
            product [list $im3_low $im3_high] source_product [list $source_im3_low $source_im3_high] {
        set level_dbm [linearity::available_dbm $source]
        set floor_dbc [expr {$source_product > 0.0 ? [linearity::db $source_product $source] : -400.0}]
        if {$product <= 0.0} {
            error "linearity: no third-order product on the $side side"
        }
        set product_dbc [linearity::db $product $output]
        if {$product_dbc < $floor_dbc + $floor_margin_db} {
            error [format "linearity: the %s third-order product at %.5g dBc is within %.3g dB of the numerical floor at %.5g dBc" \
                $side $product_dbc $floor_margin_db $floor_dbc]
        }
        dict set figures level_$side $level_dbm
        dict set figures im3_$side   $product_dbc
        dict set figures floor_$side $floor_dbc
        dict set figures iip3_$side  [expr {$level_dbm - $product_dbc / 2.0}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Figures from the log and the tables beside it
proc linearity::figures_of {values folder} {
    variable step_count
    variable step_s
    variable settle_s
    variable two_tone_start_s
    variable two_tone_s
    variable tone_hz
    variable backoff_db
    variable steps_table
    variable two_tone_table
    set measures [measlib::require $values [linearity::expected]]

    # the deck's schedule against the reader's
    foreach name [linearity::expected] {
        set printed [dict get $measures $name]
        set own     [set $name]
        if {abs($printed - $own) > 1e-6 * abs($own)} {
            error "linearity: the deck prints $name = $printed, the reader expects $own"
        }
    }
    if {abs($tone_hz * ($step_s - $settle_s) - round($tone_hz * ($step_s - $settle_s))) > 1e-6} {
        error "linearity: a step's window holds no whole periods of the tone"
    }

    # compression staircase
    set steps  [linearity::steps [linearity::read_table [file join $folder $steps_table]]]
    set p1db   [linearity::compression_point $steps]
    set last   [lindex $steps end]
    set gain   [lindex $steps 0 1]

    # two tones, far enough below compression
    set tones [linearity::intercept [linearity::read_table [file join $folder $two_tone_table]]]
    foreach side {low high} {
        set level [dict get $tones level_$side]
        if {$level > $p1db - $backoff_db} {
            error [format "linearity: the two-tone level of %.4g dBm is less than %.3g dB below the compression point of %.4g dBm" \
                $level $backoff_db $p1db]
        }
    }

    set figures [dict create \
        p1db_dbm            $p1db \
        small_signal_db     $gain \
        last_step_dbm       [lindex $last 0] \
        last_drop_db        [expr {$gain - [lindex $last 1]}] \
        iip3_dbm            [expr {min([dict get $tones iip3_low], [dict get $tones iip3_high])}] \
        iip3_low_dbm        [dict get $tones iip3_low] \
        iip3_high_dbm       [dict get $tones iip3_high] \
        two_tone_dbm        [dict get $tones level_low] \
        im3_low_dbc         [dict get $tones im3_low] \
        im3_high_dbc        [dict get $tones im3_high] \
        im3_floor_dbc       [expr {max([dict get $tones floor_low], [dict get $tones floor_high])}]]

    # staircase for the datasheet's curve
    set step 0
    foreach pair $steps {
        set tag [format %02d $step]
        dict set figures level_dbm_s$tag [lindex $pair 0]
        dict set figures drop_db_s$tag   [expr {$gain - [lindex $pair 1]}]
        incr step
    }
    return $figures
}

# Figures of a run, its tables beside its log
proc linearity::figures {values} {
    return [linearity::figures_of $values $linearity::folder]
}

# Post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set linearity::folder [file dirname [measlib::log_path $argv]]
    measlib::post linearity linearity::figures $argv
}
