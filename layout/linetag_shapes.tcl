# ------------------------------------------------------------------------------
# linetag_shapes.tcl    Painting helpers shared by the cell scripts
# ------------------------------------------------------------------------------

# Each cell script sources this file. A second definition would delete the
# commands that earlier scripts imported, so it is read once.
if {[namespace exists linetag_shapes]} {
    return
}

namespace eval linetag_shapes {
    variable pitch  4.80
    variable tracks {0.75 1.50 2.40 3.30 4.05}
    namespace export rect pair cuts pin tracks
}

proc linetag_shapes::rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Paint a shape and its mirror about the column centre line.
proc linetag_shapes::pair {layer x0 y0 x1 y1} {
    variable pitch
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$pitch - $x1}] $y0 [expr {$pitch - $x0}] $y1
}

# Fill a region with 0.17 um cuts at 0.34 um pitch, centred.
proc linetag_shapes::cuts {layer x0 y0 x1 y1} {
    set nx [expr {int(($x1 - $x0 - 0.17) / 0.34 + 1e-6) + 1}]
    set ny [expr {int(($y1 - $y0 - 0.17) / 0.34 + 1e-6) + 1}]
    set sx [expr {round(100 * ($x0 + $x1 - 0.17 - ($nx - 1) * 0.34)) / 200.0}]
    set sy [expr {round(100 * ($y0 + $y1 - 0.17 - ($ny - 1) * 0.34)) / 200.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$sx + 0.34 * $i}]
            set y [expr {$sy + 0.34 * $j}]
            rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
}

proc linetag_shapes::pin {name layer x0 y0 x1 y1 index} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# BL, VSS, VDD, VSS and BLB on metal2, 0.30 um wide, through every block
proc linetag_shapes::tracks {bottom top} {
    variable tracks
    foreach x $tracks {
        rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }
}
