# ============================================================================
# mismatch_groups.tcl    Chain gain spread of each device group
# ============================================================================

# Reads the sample decks of a `signoff sim` mismatch run of the sparam bench
# and writes scratch copies of each, one a device group, in which only that
# group's devices keep their mismatch. Every other kit device gets the kit's
# own switch mm_ok=0 (no offset), followed by a twin with every terminal on
# ground. ngspice draws no random number for a device with mm_ok=0, so the
# twin draws the numbers in its place, and every kept device gets the same
# offsets as in the signoff sim sample of the same seed. Each copy runs alone in
# ngspice, and the spread of s21_min_db of each group goes into a table
# between the groups markers of the file given.

package require textutil::adjust
set groups_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $groups_root meas sparam.tcl]
source [file join $groups_root meas tables.tcl]
source [file join $groups_root doc mismatch_stats.tcl]

namespace eval groups {

    # kit devices with mismatch, and their terminals
    # The gate of a MOS is its second terminal, and the last terminal of an
    # rppd is its body, which no rule reads.
    variable kit_devices {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        rppd         {a b body}
        cap_cmim     {a b}
    }

    # kit devices without mismatch
    variable plain_devices {cparasitic}

    # partition: group, cell, device, gate net, nets the channel or ends touch
    # Each device must match exactly one rule. Nets are globs, lower case.
    variable rules {
        bias_mirror       bias          sg13_lv_nmos  ibias         {ibias vss}
        bias_mirror       bias          sg13_lv_nmos  ibias         {py sw}
        bias_mirror       bias          rppd          -             {sw vss}
        bias_amplifier    bias          sg13_lv_nmos  py            {amp_a tail}
        bias_amplifier    bias          sg13_lv_nmos  ibias         {vbp tail}
        bias_amplifier    bias          sg13_lv_pmos  amp_a         {vdd}
        bias_amplifier    bias          rppd          -             {tail vss}
        bias_reference    bias          sg13_lv_pmos  vbp           {py vdd}
        bias_vcas         bias          sg13_lv_pmos  vbp           {vcas vdd}
        bias_vcas         bias          sg13_lv_nmos  vcas          {vcas vcs}
        bias_vcas         bias          rppd          -             {vcs vss}
        bias_vbs          bias          sg13_lv_pmos  vbp           {vbs vdd}
        bias_vbs          bias          sg13_lv_nmos  vbs           {vbs vss}
        lna_input         lna_core      sg13_lv_nmos  gate[pn]      {cas[pn] vss}
        lna_cascode       lna_core      sg13_lv_nmos  vcas          {cas[pn] drain[pn]}
        lna_drain_bleed   lna_core      sg13_lv_pmos  vbp           {drain[pn] vdd}
        lna_source_bleed  lna_core      sg13_lv_pmos  vbp           {cas[pn] vdd}
        lna_feedback      lna_core      rppd          -             {drain[pn] gate[pn]}
        lna_feedback      lna_core      rppd          -             {feedback[pn] gate[pn]}
        lattice           lattice_core  sg13_lv_nmos  *             {}
        lattice           lattice_core  sg13_lv_pmos  *             {}
        lattice           lattice_core  rppd          -             {}
        buffer_follower   buffer*       sg13_lv_nmos  gate[pn]      {source[pn] vdd}
        buffer_sink       buffer*       sg13_lv_nmos  sinkgate[pn]  {source[pn] vss}
        buffer_rppd       buffer*       rppd          -             {}
        mim               *             cap_cmim      -             {}
    }

    # words of each group, in the order of the table
    variable words {
        bias_mirror       {bias mirror, XMN0, XMN1 and the Widlar rppd}
        bias_amplifier    {bias replica amplifier, XMA, XMB, XMPA, XMPB and tail rppd}
        bias_reference    {bias PMOS reference XMPD}
        bias_vcas         {bias VCAS replica, XMPC, XMC and rppd}
        bias_vbs          {bias VBS feed and diode, XMPS and XMBS}
        lna_input         {LNA input devices}
        lna_cascode       {LNA cascodes}
        lna_drain_bleed   {LNA drain bleeds}
        lna_source_bleed  {LNA cascode-source bleeds}
        lna_feedback      {LNA feedback rppd}
        lattice           {lattice core, switches, drivers and rppd}
        buffer_follower   {buffer followers}
        buffer_sink       {buffer cross-driven sinks}
        buffer_rppd       {buffer rppd}
        mim               {MIMs of every block}
    }

    # groups made of partition groups, run too but left out of the sum
    variable aggregates {
        bias {
            {bias, whole block less its MIM}
            {bias_mirror bias_amplifier bias_reference bias_vcas bias_vbs}
        }
    }

    # instance path of each cell in the bench, and the bias node
    variable paths {
        bias          xnarvik.xbias
        lna_core      xnarvik.xlna.xcore
        lattice_core  xnarvik.xlattice.xcore
        buffer        xnarvik.xbuffer
        buffer_core   xnarvik.xbuffer.xcore
    }
    variable vbp_node xnarvik.vbp

    # probes: name, group, a net of the devices summed
    # Each is the sum of the drain currents of the group's devices that
    # touch the net, read from an operating point after the bench's runs.
    variable probes {
        reference_ua  bias_reference   py
        lna_p_ma      lna_input        casp
        lna_n_ma      lna_input        casn
        follower_p_ma buffer_follower  sourcep
        follower_n_ma buffer_follower  sourcen
    }
    variable probe_scale {
        reference_ua  1e6
        lna_p_ma      1e3
        lna_n_ma      1e3
        follower_p_ma 1e3
        follower_n_ma 1e3
    }

    # samples listed one by one in the document
    variable listed 5
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Kit devices of a cells netlist
# Returns one dict a device: cell, name, model, nets, line. A continuation
# line, or a subcircuit call whose model no table names, stops the read.
proc groups::devices {text} {
    variable kit_devices
    variable plain_devices
    set devices {}
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string match +* $trimmed]} {
            error "groups: continuation line $number, which the reader does not join"
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name]} {
            set cell [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            set cell ""
            continue
        }
        if {![regexp -nocase {^x} $trimmed]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $trimmed]
        set model ""
        set index 0
        foreach token $tokens {
            if {[string first = $token] >= 0} {
                break
            }
            set model [string tolower $token]
            incr index
        }
        set nets [lrange $tokens 1 [expr {$index - 2}]]
        if {$model in $plain_devices} {
            continue
        }
        if {![dict exists $kit_devices $model]} {
            error "groups: line $number calls '$model', which is no kit device of the rules"
        }
        if {[llength $nets] != [llength [dict get $kit_devices $model]]} {
            error "groups: line $number has [llength $nets] terminals for $model"
        }
        if {$cell eq ""} {
            error "groups: device on line $number lies outside a subcircuit"
        }
        lappend devices [dict create cell $cell name [string tolower [lindex $tokens 0]] \
            model $model nets [string tolower $nets] line $number]
    }
    return $devices
}

# Whether a rule takes a device
proc groups::matches {device cell model gate nets} {
    if {![string match $cell [dict get $device cell]] || $model ne [dict get $device model]} {
        return 0
    }
    set terminals [dict get $device nets]
    if {[string match sg13_* $model]} {
        if {![string match $gate [lindex $terminals 1]]} {
            return 0
        }
        set ends [list [lindex $terminals 0] [lindex $terminals 2]]
    } else {
        set ends [lrange $terminals 0 1]
    }
    foreach pattern $nets {
        set found 0
        foreach end $ends {
            if {[string match $pattern $end]} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

# Group of every device, keyed by line number
proc groups::classify {devices} {
    variable rules
    set groups [dict create]
    foreach device $devices {
        set found {}
        foreach {group cell model gate nets} $rules {
            if {[groups::matches $device $cell $model $gate $nets]} {
                lappend found $group
            }
        }
        set where "[dict get $device cell] [dict get $device name] ([dict get $device model] [dict get $device nets])"
        if {[llength $found] == 0} {
            error "groups: no rule takes $where"
        }
        if {[llength $found] > 1} {
            error "groups: rules [join $found {, }] all take $where"
        }
        dict set groups [dict get $device line] [lindex $found 0]
    }
    return $groups
}

# Cells netlist in which only the kept groups vary
# Every other kit device gets mm_ok=0 and a grounded twin on the next line,
# which draws the random numbers that the device no longer draws.
proc groups::rewrite {text devices groups kept} {
    variable kit_devices
    set lines [split $text \n]
    set devices_at [dict create]
    foreach device $devices {
        dict set devices_at [dict get $device line] $device
    }
    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {![dict exists $devices_at $number] || [dict get $groups $number] in $kept} {
            lappend result $line
            continue
        }
        if {[regexp -nocase {\ymm_ok\s*=} $line]} {
            error "groups: line $number already sets mm_ok"
        }
        set device [dict get $devices_at $number]
        set tokens [regexp -all -inline {\S+} [string trim $line]]
        set count  [llength [dict get $device nets]]
        set twin   [list "[lindex $tokens 0]_twin" {*}[lrepeat $count 0] {*}[lrange $tokens [expr {$count + 1}] end]]
        lappend result "[string trimright $line] mm_ok=0"
        lappend result [join $twin " "]
    }
    return [join $result \n]
}

# Control lines that print the operating-point probes
proc groups::probe_lines {devices groups} {
    variable probes
    variable paths
    variable vbp_node
    set lines [list op "let probe_vbp_mv = 1000 * v($vbp_node)"]
    set names probe_vbp_mv
    foreach {probe group net} $probes {
        set terms 0
        lappend lines "let probe_$probe = 0"
        foreach device $devices {
            if {[dict get $groups [dict get $device line]] ne $group || $net ni [dict get $device nets]} {
                continue
            }
            set cell [dict get $device cell]
            if {![dict exists $paths $cell]} {
                error "groups: no instance path of $cell"
            }
            set model [dict get $device model]
            set name  "n.[dict get $paths $cell].[dict get $device name].n$model"
            lappend lines "let probe_$probe = probe_$probe + abs(@${name}\[ids\])"
            incr terms
        }
        if {$terms == 0} {
            error "groups: no device of $group touches $net for probe $probe"
        }
        lappend names probe_$probe
    }
    lappend lines "print [join $names { }]"
    return $lines
}

# Run deck with the probes ahead of its last .endc
proc groups::deck {text probe_lines} {
    if {![regexp -line {^\.option seed=(\d+)} $text -> seed]} {
        error "groups: the deck sets no seed"
    }
    if {![regexp -line {^\.lib .*_mismatch$} $text]} {
        error "groups: the deck calls no mismatch library"
    }
    if {![regexp -line {^\.include cells\.spice$} $text]} {
        error "groups: the deck does not include cells.spice"
    }
    set last [string last "\n.endc" $text]
    if {$last < 0} {
        error "groups: the deck has no .endc"
    }
    set head [string range $text 0 $last]
    return "$head[join $probe_lines \n]\n[string range $text [expr {$last + 1}] end]"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Run every folder's run.sp, width at a time
proc groups::run_all {folders width} {
    variable pool
    array set pool [list queue $folders running 0 failed {} done 0 total [llength $folders]]
    while {[llength $pool(queue)] > 0 || $pool(running) > 0} {
        while {$pool(running) < $width && [llength $pool(queue)] > 0} {
            groups::start [lindex $pool(queue) 0]
            set pool(queue) [lrange $pool(queue) 1 end]
        }
        vwait ::groups::pool(running)
    }
    if {[llength $pool(failed)] > 0} {
        error "groups: [llength $pool(failed)] runs failed: [join $pool(failed) {; }]"
    }
}

# Start one ngspice run
proc groups::start {folder} {
    variable pool
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -b run.sp 2> run.err] r]
    cd $here
    set log [open [file join $folder run.log] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list groups::drain $pipe $log $folder]
    incr pool(running)
}

# Copy a run's output to its log, and close it at its end
# Its errors go to run.err, apart, since the two streams would mix in a line.
proc groups::drain {pipe log folder} {
    variable pool
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend pool(failed) "$folder: $message"
    }
    close $log
    incr pool(done)
    if {$pool(done) % 30 == 0 || $pool(done) == $pool(total)} {
        puts "groups: $pool(done) of $pool(total) runs done"
    }
    incr pool(running) -1
}

# Chain gain and probes of one run
proc groups::result {folder} {
    variable probes
    variable probe_scale
    measlib::read_log [file join $folder run.err]
    set values  [measlib::read_log [file join $folder run.log]]
    set figures [sparam::figures $values]
    set names probe_vbp_mv
    foreach {probe group net} $probes {
        lappend names probe_$probe
    }
    set measures [measlib::require $values $names]
    set result [dict create s21_min_db [dict get $figures s21_min_db] \
        vbp_mv [dict get $measures probe_vbp_mv]]
    foreach {probe group net} $probes {
        dict set result $probe [expr {[dict get $measures probe_$probe] * [dict get $probe_scale $probe]}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Sigma of a list
proc groups::sigma {values} {
    return [lindex [mismatch::statistics $values] 2]
}

# Slope and share of variance of a straight-line fit of y on x
proc groups::fit {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set syy [expr {$syy + ($y - $y_mean) ** 2}]
    }
    if {$sxx == 0.0 || $syy == 0.0} {
        error "groups: a fit over values that do not vary"
    }
    return [list [expr {$sxy / $sxx}] [expr {$sxy * $sxy / ($sxx * $syy)}]]
}

# Column of one quantity over the samples of a group
proc groups::column {results group samples quantity} {
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend values [dict get $results $group $sample $quantity]
    }
    return $values
}

# Mean LNA input current of both sides, and P less N, in percent of the mean
# of the run with no mismatch
proc groups::lna_currents {results group samples nominal} {
    set common {}
    set difference {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set p [dict get $results $group $sample lna_p_ma]
        set n [dict get $results $group $sample lna_n_ma]
        lappend common     [expr {100.0 * (($p + $n) / 2.0 / $nominal - 1.0)}]
        lappend difference [expr {100.0 * ($p - $n) / $nominal}]
    }
    return [list $common $difference]
}

# Table lines and sentences of the group runs
# results: group, then sample, then quantity; none holds sample 1 only.
proc groups::report {results samples partition counts context} {
    variable words
    variable aggregates
    variable probes
    variable listed

    set none    [dict get $results none 1]
    set nominal [expr {([dict get $none lna_p_ma] + [dict get $none lna_n_ma]) / 2.0}]
    set whole   [groups::column $results whole $samples s21_min_db]
    set whole_variance [expr {[groups::sigma $whole] ** 2}]

    # rows: partition groups, their sum, the aggregates, the whole
    set rows {}
    set sum 0.0
    set total 0
    foreach group $partition {
        set sigma [groups::sigma [groups::column $results $group $samples s21_min_db]]
        set sum [expr {$sum + $sigma ** 2}]
        incr total [dict get $counts $group]
        lappend rows [list $group [dict get $words $group] [dict get $counts $group] $sigma]
    }
    lappend rows [list sum "sum of the groups above" $total [expr {sqrt($sum)}]]
    dict for {group entry} $aggregates {
        set sigma [groups::sigma [groups::column $results $group $samples s21_min_db]]
        set count 0
        foreach part [lindex $entry 1] {
            if {[dict exists $counts $part]} {
                incr count [dict get $counts $part]
            }
        }
        lappend rows [list $group "[lindex $entry 0], not in the sum" $count $sigma]
    }
    lappend rows [list whole "every device, the signoff sim samples" $total [groups::sigma $whole]]

    set lines {}
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - devices that vary"
    lappend lines "     - devices"
    lappend lines "     - sigma of s21_min_db (dB)"
    lappend lines "     - share of the whole variance"
    lappend lines "     - sigma of the LNA current, mean of both sides (%)"
    lappend lines "     - sigma of the LNA current, P less N (%)"
    lappend lines "     - sigma of VBP (mV)"
    foreach row $rows {
        lassign $row group text count sigma
        lappend lines "   * - $text"
        lappend lines "     - $count"
        lappend lines [format "     - %.4f" $sigma]
        lappend lines [format "     - %.1f%%" [expr {100.0 * $sigma ** 2 / $whole_variance}]]
        if {$group eq "sum"} {
            lappend lines "     - " "     - " "     - "
            continue
        }
        lassign [groups::lna_currents $results $group $samples $nominal] common difference
        lappend lines [format "     - %.3f" [groups::sigma $common]]
        lappend lines [format "     - %.3f" [groups::sigma $difference]]
        lappend lines [format "     - %.3f" [groups::sigma [groups::column $results $group $samples vbp_mv]]]
    }

    # samples one by one
    set listing {}
    lappend listing ".. list-table::"
    lappend listing "   :header-rows: 1"
    lappend listing ""
    lappend listing "   * - sample"
    lappend listing "     - s21_min_db (dB)"
    lappend listing "     - VBP (mV)"
    lappend listing "     - PMOS reference (uA)"
    lappend listing "     - LNA input, P (mA)"
    lappend listing "     - LNA input, N (mA)"
    lappend listing "     - follower, P (mA)"
    lappend listing "     - follower, N (mA)"
    set entries [list "no mismatch" $none]
    for {set sample 1} {$sample <= min($listed, $samples)} {incr sample} {
        lappend entries "$sample" [dict get $results whole $sample]
    }
    foreach {label entry} $entries {
        lappend listing "   * - $label"
        lappend listing [format "     - %.4f" [dict get $entry s21_min_db]]
        lappend listing [format "     - %.2f" [dict get $entry vbp_mv]]
        foreach quantity {reference_ua lna_p_ma lna_n_ma follower_p_ma follower_n_ma} {
            lappend listing [format "     - %.4f" [dict get $entry $quantity]]
        }
    }

    # per-sample sum of the groups' moves against the whole sample's move
    set residuals {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set moved 0.0
        foreach group $partition {
            set moved [expr {$moved + [dict get $results $group $sample s21_min_db] - [dict get $none s21_min_db]}]
        }
        set whole_moved [expr {[dict get $results whole $sample s21_min_db] - [dict get $none s21_min_db]}]
        lappend residuals [expr {$whole_moved - $moved}]
    }
    set squares 0.0
    foreach residual $residuals {
        set squares [expr {$squares + $residual ** 2}]
    }
    set rms [expr {sqrt($squares / $samples)}]

    # fit of the whole samples' gain on the LNA's mean current
    lassign [groups::lna_currents $results whole $samples $nominal] common difference
    lassign [groups::fit $common $whole] slope share
    lassign [groups::fit [groups::column $results whole $samples vbp_mv] $whole] vbp_slope vbp_share

    set text {}
    lappend text [textutil::adjust::adjust "The table below gives the sigma of\
        s21_min_db over $samples samples for each group of devices that keeps\
        its mismatch while every other device has none, from $context. The\
        share is the group's variance over that of the whole samples. The\
        LNA current is the drain current of the input devices, as a\
        percentage of its value with no mismatch, and VBP is the bias\
        block's PMOS gate line, both from an operating point of the same\
        deck." -length 76]
    lappend text ""
    lappend text {*}$lines
    lappend text ""
    lappend text [textutil::adjust::adjust [format "Sample by sample, the sum of\
        the groups' moves of s21_min_db from the run with no mismatch differs\
        from the whole sample's move by %.4f dB rms. Over the whole samples a\
        straight line in the LNA's mean input current explains %.0f%% of the\
        variance of s21_min_db, with %.3f dB for each percent of current, and\
        a straight line in VBP explains %.0f%% of it. The table below lists\
        the run with no mismatch and the first %d whole samples." \
        $rms [expr {100.0 * $share}] $slope [expr {100.0 * $vbp_share}] [expr {min($listed, $samples)}]] -length 76]
    lappend text ""
    lappend text {*}$listing
    return $text
}

# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

# Sample folders of a signoff sim run, each checked
proc groups::sample_folder {run sample} {
    set folder [file join $run spec sparam tt_sample_$sample]
    foreach name {run.sp cells.spice} {
        if {![file readable [file join $folder $name]]} {
            error "groups: no $name in $folder"
        }
    }
    return $folder
}

# Whole samples' s21_min_db from the signoff sim run's values
proc groups::signoff_values {run samples} {
    set found [dict get [mismatch::samples [file join $run spec values.csv]] chain_gain_mismatch]
    if {[llength $found] != $samples} {
        error "groups: the signoff sim run holds [llength $found] samples, not $samples"
    }
    set values [dict create]
    foreach record [tables::csv_records [file join $run spec values.csv]] {
        if {[dict get $record row] eq "chain_gain_mismatch" &&
            [regexp {^tt sample (\d+)$} [dict get $record where] -> sample]} {
            dict set values $sample [dict get $record value]
        }
    }
    return $values
}

# Netlist words from the cells netlist's headers
proc groups::netlist_words {text} {
    set extracted [regexp -all -line {^\* \S+, extracted by Magic$} $text]
    set cells     [regexp -all -line {^\.subckt } $text]
    if {$extracted == $cells} {
        return "the extracted chain, every drawn block extracted from its layout and the coils as lumped models"
    }
    if {$extracted == 0} {
        return "the chain on its schematics"
    }
    return "a chain with $extracted of its $cells cells extracted"
}

# Words naming the run, kept in the run folder for the table
proc groups::context {samples commit netlist} {
    return "copies of the $samples samples (seeds 1 to $samples) of\
        ``signoff sim signoff/narvik.toml sparam --corner tt --samples $samples``\
        at commit $commit, on $netlist"
}

# Commit of the work tree, marked when its circuit sources differ from it
proc groups::commit {} {
    set commit [string trim [exec git -C $::groups_root rev-parse --short HEAD]]
    set changed [string trim [exec git -C $::groups_root status --porcelain -- ip layout bench models signoff meas]]
    if {$changed ne ""} {
        append commit " with uncommitted changes to its circuits or benches"
    }
    return $commit
}

proc groups::main {run samples out target jobs} {
    variable rules
    variable aggregates
    variable words

    if {[file exists $out] && [llength [glob -nocomplain -directory $out *]] > 0} {
        error "groups: $out is not empty"
    }
    if {$target ne ""} {
        groups::write $target {}
    }
    set userinit [file join $run spice]
    if {![file readable [file join $userinit .spiceinit]]} {
        error "groups: no .spiceinit in $userinit"
    }
    set signoff_values [groups::signoff_values $run $samples]

    # devices and groups, the same in every sample
    set cells [tables::read_file [file join [groups::sample_folder $run 1] cells.spice]]
    set devices [groups::devices $cells]
    set classes [groups::classify $devices]
    set partition {}
    foreach {group text} $words {
        lappend partition $group
    }
    set counts [dict create]
    dict for {line group} $classes {
        dict incr counts $group
        if {$group ni $partition} {
            error "groups: group $group has no words"
        }
    }
    set partition [lmap group $partition {expr {[dict exists $counts $group] ? $group : [continue]}}]
    set probe_lines [groups::probe_lines $devices $classes]

    # decks: the whole sample, no mismatch, each group and each aggregate
    set runs [dict create whole $partition none {}]
    foreach group $partition {
        dict set runs $group [list $group]
    }
    dict for {group entry} $aggregates {
        dict set runs $group [lindex $entry 1]
    }
    set folders {}
    dict for {name kept} $runs {
        set last [expr {$name eq "none" ? 1 : $samples}]
        for {set sample 1} {$sample <= $last} {incr sample} {
            set source [groups::sample_folder $run $sample]
            if {[tables::read_file [file join $source cells.spice]] ne $cells} {
                error "groups: sample $sample has other cells than sample 1"
            }
            set folder [file join $out $name sample_$sample]
            file mkdir $folder
            set channel [open [file join $folder cells.spice] w]
            puts -nonewline $channel [groups::rewrite $cells $devices $classes $kept]
            close $channel
            set channel [open [file join $folder run.sp] w]
            puts -nonewline $channel [groups::deck [tables::read_file [file join $source run.sp]] $probe_lines]
            close $channel
            lappend folders $folder
        }
    }
    puts "groups: [llength $devices] devices in [dict size $counts] groups, [llength $folders] runs"
    dict for {group count} $counts {
        puts [format "groups: %-18s %4d devices" $group $count]
    }

    # runs
    set ::env(SPICE_USERINIT_DIR) [file normalize $userinit]
    set started [clock seconds]
    groups::run_all $folders $jobs
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    # results, the whole samples checked against the signoff sim run
    set results [dict create]
    foreach folder $folders {
        set name   [file tail [file dirname $folder]]
        set sample [string range [file tail $folder] 7 end]
        dict set results $name $sample [groups::result $folder]
    }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set copy [dict get $results whole $sample s21_min_db]
        set signed [dict get $signoff_values $sample]
        if {abs($copy - $signed) > 1e-5} {
            error "groups: the copy of sample $sample gives $copy dB, the signoff sim run $signed dB"
        }
    }
    groups::save_results [file join $out results.csv] $results
    set channel [open [file join $out context.txt] w]
    puts $channel [groups::context $samples [groups::commit] [groups::netlist_words $cells]]
    close $channel
    puts [format "groups: %d runs on %d cores in %.0f minutes" [llength $folders] $jobs $minutes]

    return [groups::finish $out $samples $target]
}

# Results of every run, one line a group and sample
proc groups::save_results {path results} {
    set channel [open $path w]
    set first [lindex [dict values [lindex [dict values $results] 0]] 0]
    puts $channel [join [list group sample {*}[dict keys $first]] ,]
    dict for {name entries} $results {
        dict for {sample entry} $entries {
            puts $channel [join [list $name $sample {*}[dict values $entry]] ,]
        }
    }
    close $channel
}

# Results read back, every value a number
proc groups::load_results {path} {
    set results [dict create]
    foreach record [tables::csv_records $path] {
        set entry [dict remove $record group sample]
        dict for {quantity value} $entry {
            if {![string is double -strict $value]} {
                error "groups: unparsed $quantity '$value' in $path"
            }
        }
        dict set results [dict get $record group] [dict get $record sample] $entry
    }
    return $results
}

# Table of a finished run folder, written into the file given and returned
# The devices and groups come from the unchanged copy of sample 1, and every
# group of the partition must hold every sample.
proc groups::finish {out samples target} {
    variable words
    variable aggregates
    set cells   [tables::read_file [file join $out whole sample_1 cells.spice]]
    set classes [groups::classify [groups::devices $cells]]
    set counts  [dict create]
    dict for {line group} $classes {
        dict incr counts $group
    }
    set partition {}
    foreach {group text} $words {
        if {[dict exists $counts $group]} {
            lappend partition $group
        }
    }
    set results [groups::load_results [file join $out results.csv]]
    foreach group [list whole {*}$partition {*}[dict keys $aggregates]] {
        for {set sample 1} {$sample <= $samples} {incr sample} {
            if {![dict exists $results $group $sample]} {
                error "groups: no sample $sample of $group in $out"
            }
        }
    }
    if {![dict exists $results none 1]} {
        error "groups: no run with no mismatch in $out"
    }
    set context [string trim [tables::read_file [file join $out context.txt]]]
    set text [groups::report $results $samples $partition $counts $context]
    if {$target ne ""} {
        groups::write $target $text
    }
    return $text
}

# Write the group part between its markers, keeping the rest of the file
# An empty text leaves the file as it stands, after checking its markers.
proc groups::write {path text} {
    set old [tables::read_file $path]
    tables::replace_between $path ".. groups begin: written by doc/mismatch_groups.tcl" \
        ".. groups end" [list "" {*}$text ""]
    if {[llength $text] == 0} {
        set channel [open $path w]
        puts -nonewline $channel $old
        close $channel
    }
}

# Script
# With --report, the table is written again from a finished run folder.
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[lindex $argv 0] eq "--report"} {
        lassign $argv flag out samples target
        set command [list groups::finish $out $samples $target]
    } else {
        lassign $argv run samples out target jobs
        if {$jobs eq ""} {
            set jobs 3
        }
        set command [list groups::main $run $samples $out $target $jobs]
    }
    if {$out eq "" || ![string is integer -strict $samples] || $samples < 2} {
        puts stderr "usage: tclsh doc/mismatch_groups.tcl SIGNOFF_RUN SAMPLES OUT \[FILE\] \[JOBS\]"
        puts stderr "       tclsh doc/mismatch_groups.tcl --report OUT SAMPLES \[FILE\]"
        exit 2
    }
    if {[catch $command text]} {
        puts stderr $text
        exit 1
    }
    puts [join $text \n]
}
