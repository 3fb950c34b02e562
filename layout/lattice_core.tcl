# ============================================================================
# lattice_core.tcl    Magic layout of the lattice switches and drivers
# ============================================================================

# Run from the project's root by `make layout`. It draws one switch unit, one
# arm of two mirrored units with their bleed resistors, the driver and the
# state inverter, then places the arm four times by mirroring about both
# axes of the core. Magic's GDS goes to build/layout/lattice_core_magic.gds,
# and layout/extblock.py adds the resistors' EXTBlock to it.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Fingers of 3.82 um give 129.9 um on the 5 nm grid.
set switch  [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3.82 l 0.13 nf 34 guard 1 conn_gates 1 viasrc 0 viadrn 0 doports 0]
set mim     [magic::gencell_makecell sg13g2::cap_cmim w 3.6 l 3.6 doports 0]
set rgate   [magic::gencell_makecell sg13g2::rppd w 0.5 l 12 bar 0 guard 0 doports 0]
set rbleed  [magic::gencell_makecell sg13g2::rppd w 0.5 l 40 bar 0 guard 0 doports 0]
set n_state [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 0.13 nf 1 guard 1 doports 0]
set p_state [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 nf 1 guard 1 doports 0]
set n_in    [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.5 l 0.13 nf 1 guard 1 doports 0]
set p_in    [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3.0 l 0.13 nf 1 guard 1 doports 0]
set n_out   [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4.0 l 0.13 nf 2 guard 1 conn_gates 1 doports 0]
set p_out   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4.0 l 0.13 nf 4 guard 1 conn_gates 1 doports 0]

# ----------------------------------------------------------------------------
# Switch unit: switch, MIM across it and gate resistor
# ----------------------------------------------------------------------------

# The port is to the right, the island (MIM, bleed, coil) to the left and the
# driver below. Strips sit at -8.67 + 0.51 k um. The 17 odd ones take the
# port, which keeps the smaller junction there, and the 18 even ones the
# island. The strips stay on Metal1 alone, and each bar on Metal2 crosses
# the other net's strips only: stacked strips tripled the metal capacitance
# across the switch.
start lattice_unit
place $switch    0.0  0.0
place $mim     -13.0  0.0
place $rgate     0.0 -3.8 90

for {set k 0} {$k <= 34} {incr k} {
    set x [expr {-8.67 + 0.51 * $k}]
    if {$k % 2} {
        rect via1 [expr {$x - 0.1}] -1.70 [expr {$x + 0.1}] -0.25
    } else {
        rect via1 [expr {$x - 0.1}]  0.25 [expr {$x + 0.1}]  1.70
    }
}

# port bar, stacked up to TopMetal1
rect metal2 -8.82 -1.75  8.82 -0.20
via {via2 via3 via4} -8.50 -1.65  8.50 -0.30
via via5        -8.50 -1.45  8.50 -0.51
rect metal6    -14.60 -1.80 11.00 -0.16

# island bar to the MIM's bottom plate
# Via4 keeps 0.81 um from the MIM (MIM.i).
rect metal2 -10.35 0.20  8.82 1.75
via {via2 via3 via4} -10.30 0.30 -9.55 1.65
rect metal5 -10.70 0.25 -9.50 1.70

# gate resistor to the lower gate strap, and towards the driver
# The jumper meets the strap on one finger's contact, which leaves no notch.
resistor_end  6.24 -3.8
resistor_end -6.24 -3.8
rect metal2   6.275 -3.80  6.475 -2.13
rect metal2  -6.42 -4.95  -6.06 -3.62

# guard ring to the arm's ground rail
rect metal1   7.80 -5.60   8.20 -2.45
rect metal1  -8.20 -5.60  -7.80 -2.45

# ----------------------------------------------------------------------------
# Arm: two mirrored units, bleed resistors and rails
# ----------------------------------------------------------------------------

# Unit A is to the right and unit B to the left. A bleed resistor is longer
# than a unit, so each runs from its island across the other unit, in a row
# of its own.
start lattice_arm
place lattice_unit  16.5 0.0
place lattice_unit -16.5 0.0 h
place $rbleed -13.79 3.8 90
place $rbleed  13.79 5.1 90
foreach {x y} {-34.03 3.8  6.45 3.8  -6.45 5.1  34.03 5.1} {
    resistor_end $x $y
}

# islands up to their bleed resistors and to the coil terminals
rect metal3   6.20  1.70   6.70  3.95
via  via2     6.30  3.70   6.60  3.90
rect metal3  -6.70  1.70  -6.20  5.25
via  via2    -6.60  5.00  -6.30  5.20
rect metal5   5.80  0.25   7.10  6.30
rect metal5  -7.10  0.25  -5.80  6.30

# bleed ends to the ground rail
rect metal1 -34.20 -5.60 -33.86  3.95
rect metal1  33.86 -5.60  34.20  5.25

# gate wire and ground rail
rect metal2 -10.60 -5.25  10.60 -4.95
rect metal1 -34.70 -6.00  34.70 -5.60

# ----------------------------------------------------------------------------
# Driver: two inverters, NMOS up to the ground rail, PMOS down to the supply
# ----------------------------------------------------------------------------

# Single-finger inverter at x0 between rails at +-7.55 um, NMOS at yn and
# PMOS at yp. Gate pads lie w/2 + 0.075 um to w/2 + 0.365 um from each
# device's centre, the drain strip at x0 - 0.255 and the source strip at
# x0 + 0.255, each w/2 - 0.135 um long either side. Strip vias sit at the
# outer ends, away from the input. The input stub is at yin.
proc inverter {ncell pcell x0 yn wn yp wp yin} {
    place $ncell $x0 $yn
    place $pcell $x0 $yp
    set an [expr {$wn / 2.0 + 0.075}]
    set ap [expr {$wp / 2.0 + 0.075}]
    set sn [expr {$wn / 2.0 - 0.135}]
    set sp [expr {$wp / 2.0 - 0.135}]
    set xd [expr {$x0 - 0.255}]
    set xs [expr {$x0 + 0.255}]

    # gate pads grown outwards to the Metal2 area rule
    rect metal2 [expr {$x0 - 0.2}] [expr {$yn + $an}] [expr {$x0 + 0.2}] [expr {$yn + $an + 0.39}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$yn - $an - 0.39}] [expr {$x0 + 0.2}] [expr {$yn - $an}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$yp + $ap}] [expr {$x0 + 0.2}] [expr {$yp + $ap + 0.39}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$yp - $ap - 0.39}] [expr {$x0 + 0.2}] [expr {$yp - $ap}]

    # input, gate to gate
    rect via2   [expr {$x0 - 0.1}] [expr {$yn - $an - 0.29}] [expr {$x0 + 0.1}] [expr {$yn - $an}]
    rect via2   [expr {$x0 - 0.1}] [expr {$yp + $ap}] [expr {$x0 + 0.1}] [expr {$yp + $ap + 0.29}]
    rect metal3 [expr {$x0 - 0.1}] [expr {$yp + $ap - 0.05}] [expr {$x0 + 0.1}] [expr {$yn - $an + 0.05}]
    rect metal3 [expr {$x0 - 1.7}] [expr {$yin - 0.15}] [expr {$x0 + 0.1}] [expr {$yin + 0.15}]

    # output, drain to drain
    set yd [expr {$yn + $sn - 0.15}]
    set ye [expr {$yp - $sp + 0.15}]
    rect via2   [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
    rect via2   [expr {$xd - 0.1}] [expr {$ye - 0.1}] [expr {$xd + 0.1}] [expr {$ye + 0.1}]
    rect metal3 [expr {$x0 - 1.25}] [expr {$yd - 0.15}] [expr {$xd + 0.15}] [expr {$yd + 0.15}]
    rect metal3 [expr {$x0 - 1.25}] [expr {$ye - 0.15}] [expr {$xd + 0.15}] [expr {$ye + 0.15}]
    via  via3   [expr {$x0 - 1.2}] [expr {$yd - 0.1}] [expr {$x0 - 0.9}] [expr {$yd + 0.1}]
    via  via3   [expr {$x0 - 1.2}] [expr {$ye - 0.1}] [expr {$x0 - 0.9}] [expr {$ye + 0.1}]
    rect metal4 [expr {$x0 - 1.25}] [expr {$ye - 0.15}] [expr {$x0 - 0.85}] [expr {$yd + 0.15}]

    # sources and guard rings to the rails
    rect via2   [expr {$xs - 0.1}] [expr {$yd - 0.1}] [expr {$xs + 0.1}] [expr {$yd + 0.1}]
    rect via2   [expr {$xs - 0.1}] [expr {$ye - 0.1}] [expr {$xs + 0.1}] [expr {$ye + 0.1}]
    rect metal3 [expr {$xs - 0.1}] [expr {$yd - 0.15}] [expr {$xs + 0.1}] 7.55
    rect metal3 [expr {$xs - 0.1}] -7.55 [expr {$xs + 0.1}] [expr {$ye + 0.15}]
    via  {via1 via2} [expr {$xs - 0.1}]  7.40 [expr {$xs + 0.2}]  7.70
    via  {via1 via2} [expr {$xs - 0.1}] -7.70 [expr {$xs + 0.2}] -7.40
    rect metal1 [expr {$x0 - 0.8}] [expr {$yn + $wn / 2.0 + 0.6}] [expr {$x0 - 0.4}] 7.55
    rect metal1 [expr {$x0 - 0.8}] -7.55 [expr {$x0 - 0.4}] [expr {$yp - $wp / 2.0 - 0.6}]
}

start lattice_driver
inverter $n_in $p_in 0.0 3.0 1.5 -3.3 3.0 0.0
place $n_out 4.3  3.8
place $p_out 4.3 -3.8

# middle node to the output gates
rect via2    4.20  1.48   4.40  1.68
rect via2    4.20 -1.68   4.40 -1.48
rect metal3  1.55  1.43   4.45  1.73
rect metal3  1.55 -1.73   4.45 -1.43
via  via3    1.60  1.48   1.90  1.68
via  via3    1.60 -1.68   1.90 -1.48
rect metal4  1.55 -1.73   1.95  1.73
rect metal4 -1.25 -0.60   1.95 -0.20

# output: odd strips of both stages
rect via2    4.20  2.20   4.40  2.50
rect via2    3.69 -4.90   3.89 -4.60
rect via2    4.71 -4.90   4.91 -4.60
rect metal3  4.15  2.20   6.95  2.50
rect metal3  3.64 -4.90   6.95 -4.60
via  via3    6.60  2.25   6.90  2.45
via  via3    6.60 -4.85   6.90 -4.65
rect metal4  6.55 -4.90   6.95  2.50

# ground: even NMOS strips and guard ring
rect via2    3.69  4.90   3.89  5.40
rect via2    4.71  4.90   4.91  5.40
rect metal3  3.64  4.90   4.96  5.40
rect metal3  3.64  4.90   4.00  7.55
via  {via1 via2} 3.70 7.40 4.00 7.70
rect metal1  4.10  6.40   4.50  7.55

# supply: even PMOS strips and guard ring
rect via2    3.18 -3.00   3.38 -2.50
rect via2    4.20 -3.00   4.40 -2.50
rect via2    5.22 -3.00   5.42 -2.50
rect metal3  2.90 -3.00   5.47 -2.50
rect metal3  2.90 -7.55   3.20 -2.50
via  {via1 via2} 2.90 -7.70 3.20 -7.40
rect metal1  4.10 -7.55   4.50 -6.40

# rails
rect metal1 -1.60  7.35   7.50  7.75
rect metal1 -1.60 -7.75   7.50 -7.35

# state inverter, drawn like the driver's input stage
start lattice_state
inverter $n_state $p_state 0.0 2.6 1.0 -2.6 1.0 -0.6
rect metal1 -1.60  7.35   1.60  7.75
rect metal1 -1.60 -7.75   1.60 -7.35

# ----------------------------------------------------------------------------
# Core: four arms, two drivers on the axis, state inverter, ports
# ----------------------------------------------------------------------------

# Arm centres at (+-35.5, +-20.9). Series arms S1 and S2 lie on one
# diagonal and cross arms X1 and X2 on the other, so every port wire is
# mirrored about an axis, and the one crossing that a lattice needs falls in
# the gate wires, which carry no signal.
start lattice_core
set ax 35.5
set ay 20.9
place lattice_arm  $ax  $ay
place lattice_arm -$ax  $ay h
place lattice_arm  $ax -$ay v
place lattice_arm -$ax -$ay 180

# drivers, mirrored about the x axis, supply rail on the axis
place lattice_driver  0.0  7.55
place lattice_driver  0.0 -7.55 v
place lattice_state  -4.0  7.55

# inverted state to the series driver
via  via4   -5.20  8.00  -4.90  8.30
rect metal5 -5.25  8.00   0.15  8.30
via  {via3 via4} -0.15 8.00 0.15 8.30

# state to its inverter and the cross driver
rect metal3 -6.35  6.80  -5.70  7.10
via  via3   -6.30  6.85  -6.00  7.05
rect metal3 -6.35 -7.70  -1.70 -7.40
via  via3   -6.30 -7.65  -6.00 -7.45
rect metal4 -6.35 -7.70  -5.95  7.10
rect metal3 -70.20 -1.15 -5.95 -0.85
via  via3   -6.30 -1.10  -6.00 -0.90

# series gate wire, to S1 upper right and S2 lower left
via  via4     6.60  7.40   6.90  7.70
rect metal5 -34.20  7.40  34.20  7.70
via  via4    33.85  7.40  34.15  7.70
via  via4   -34.15  7.40 -33.85  7.70
rect metal4  33.80  7.40  34.20 15.95
rect metal4 -34.20 -15.95 -33.80  7.70
via  {via2 via3}  33.85 15.65  34.15 15.90
via  {via2 via3} -34.15 -15.90 -33.85 -15.65
rect metal3  33.80 15.55  34.20 15.95
rect metal3 -34.20 -15.95 -33.80 -15.55

# cross gate wire, to X2 upper left and X1 lower right
via  via4     6.60 -7.70   6.90 -7.40
rect metal5 -37.20 -7.70  37.20 -7.40
via  via4    36.85 -7.70  37.15 -7.40
via  via4   -37.15 -7.70 -36.85 -7.40
rect metal4  36.80 -15.95 37.20 -7.40
rect metal4 -37.20 -7.70 -36.80 15.95
via  {via2 via3}  36.85 -15.90 37.15 -15.65
via  {via2 via3} -37.15 15.65 -36.85 15.90
rect metal3  36.80 -15.95 37.20 -15.55
rect metal3 -37.20 15.55 -36.80 15.95

# rails: ground at the arms' rails, supply on the axis
rect metal1 -70.20 14.90  70.20 15.30
rect metal1 -70.20 -15.30 70.20 -14.90
rect metal1 -70.20 -0.20  70.20  0.20
rect metal2 -69.90 -15.30 -69.50 15.30
via  via1   -69.85 14.95 -69.55 15.25
via  via1   -69.85 -15.25 -69.55 -14.95

# port wires: inputs on the sides, outputs through the middle
rect metal6  61.36 -20.74  63.04 20.74
rect metal6 -63.04 -20.74 -61.36 20.74
rect metal6  -9.60  19.10   9.60 20.74
rect metal6  -0.82  19.10   0.82 27.40
rect metal6  -9.60 -20.74   9.60 -19.10
rect metal6  -0.82 -27.40   0.82 -19.10

# ports
port AP    metal6  62.20   0.00
port AN    metal6 -62.20   0.00
port BP    metal6   0.00  27.00
port BN    metal6   0.00 -27.00
port S1A   metal5  41.95  26.80
port S1B   metal5  29.05  26.80
port X2A   metal5 -41.95  26.80
port X2B   metal5 -29.05  26.80
port X1A   metal5  41.95 -26.80
port X1B   metal5  29.05 -26.80
port S2A   metal5 -41.95 -26.80
port S2B   metal5 -29.05 -26.80
port STATE metal3 -69.50  -1.00
port VDD   metal1 -69.00   0.00
port VSS   metal1 -69.00  15.10

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load lattice_core
select top cell
puts "core box: [box values]"
gds write $out/lattice_core_magic.gds
quit -noprompt
