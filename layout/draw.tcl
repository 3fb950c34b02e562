# ============================================================================
# draw.tcl    Drawing procedures shared by the block scripts
# ============================================================================

# Sourced by each layout/BLOCK.tcl, from the project's root. Coordinates are
# in microns.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orient 0}} {
    return [getcell $cell $orient child 0 0 parent ${x}um ${y}um]
}

proc start {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Vias with their metals 0.05 um past the cut area on every side, as the
# end-cap rules (V*.c1) want.
array set metals {
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
    via4 {metal4 metal5} via5 {metal5 metal6}
}
proc via {types x1 y1 x2 y2} {
    global metals
    foreach type $types {
        foreach metal $metals($type) {
            rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        }
    }
    foreach type $types {
        rect $type $x1 $y1 $x2 $y2
    }
}

# Label a port on its metal in the top cell.
proc port {name layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# The kit's rppd ends carry 0.13 um2 of Metal2, under the 0.144 um2 rule
# (M2.d), so each end gets a larger pad.
proc resistor_end {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
}
