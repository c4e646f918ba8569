# ------------------------------------------------------------------------------
# linetag_rowdec.tcl    Row decoder stack, done line and predecode foot
# ------------------------------------------------------------------------------

foreach script {linetag_shapes linetag_rowgate linetag_done} {
    source [file join [file dirname [file normalize [info script]]] $script.tcl]
}

namespace eval linetag_rowdec {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build layout]
    variable kit    [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

    # Foot rows B, M, U and T from the bottom, and the channel bars above
    variable row_height  2.72
    variable foot_bottom 0.24
    variable channel     {11.63 12.03 12.43 12.83 13.23 13.63}
    variable done_bottom 13.32
    variable pitch       1.875
    variable rows        16

    # Exported for the core
    variable width      $::linetag_rowgate::width
    variable row_bottom [expr {$done_bottom + $::linetag_done::height}]
    variable top        [expr {$row_bottom + $rows * $pitch}]
    variable height     [expr {$top + 1.90}]
    namespace import ::linetag_shapes::*
}
addpath $linetag_rowdec::output
addpath $linetag_rowdec::kit

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc linetag_rowdec::um {value} {
    return [format %.3fum $value]
}

# Bottom of foot row 0 to 3. Rows 0 and 2 are flipped, so that B and M
# share a ground rail, M and U a supply rail, and U and T a ground rail.
proc linetag_rowdec::row_y {row} {
    variable foot_bottom
    variable row_height
    return [expr {$foot_bottom + $row * $row_height}]
}

# A kit cell with its origin at (x, row bottom). A flip turns the cell about
# the centre of its bounding box, which its rails and wells make symmetric.
# The box is compared before and after, to catch a cell that would move.
# Every row keeps the 0.46 um site grid of the others, because the rail
# contacts of cells in abutting rows must coincide.
proc linetag_rowdec::place {name cell x row {sideways 0}} {
    set y [row_y $row]
    box [um $x] [um $y] [um $x] [um $y]
    getcell sky130_fd_sc_hd__$cell
    identify $name
    set before [box values]
    if {$row % 2 == 0} {
        upsidedown
    }
    if {$sideways} {
        sideways
    }
    set after [box values]
    if {$before ne $after} {
        error "$name moved when flipped: $before to $after"
    }
    select clear
}

# A rowgate row, every odd one upside down about its own centre line
proc linetag_rowdec::place_row {row y} {
    box 0um [um $y] 0um [um $y]
    getcell linetag_rowgate
    identify row$row
    if {$row % 2} {
        upsidedown
        move to 0um [um $y]
    }
    select clear
}

# mcon on a kit pin with a 0.32 x 0.26 metal1 landing
proc linetag_rowdec::contact {x y {half 0.13}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.16}] [expr {$y - $half}] [expr {$x + 0.16}] [expr {$y + $half}]
}

# via1 with metal1 0.03 um longer in x and metal2 0.03 um longer in y
proc linetag_rowdec::via1 {x y} {
    rect m1  [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2  [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc linetag_rowdec::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal metal1, 0.26 um high, between two landings
proc linetag_rowdec::bar {x0 x1 y {half 0.13}} {
    rect m1 [expr {$x0 - 0.16}] [expr {$y - $half}] [expr {$x1 + 0.16}] [expr {$y + $half}]
}

# Vertical metal1, 0.17 um wide, joining a landing to a bar
proc linetag_rowdec::riser {x y0 y1} {
    rect m1 [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# Vertical metal2 between two vias, or a stripe of another width
proc linetag_rowdec::column {x y0 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# A label in the parent names a child's net only over parent paint, so the
# label box is painted as well.
proc linetag_rowdec::painted_pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer $x0 $y0 $x1 $y1 $index
}

# ------------------------------------------------------------------------------
# Foot cells
# ------------------------------------------------------------------------------
proc linetag_rowdec::foot_cells {} {
    # Row B, done latch and enable NAND
    place tap_b0  tapvpwrvgnd_1  2.49 0
    place denb    nand3_2        2.95 0 1
    place donen   nand2_1        6.63 0
    place done    nand2_1        8.01 0
    place bdoneb  inv_1          9.39 0 1
    place tap_b1  tapvpwrvgnd_1 10.77 0

    # Row M, delay chain into the den driver, right to left
    place tap_m0  tapvpwrvgnd_1  0.19 1
    place den     inv_8          0.65 1 1
    place delay4  inv_1          4.79 1 1
    place delay3  inv_1          6.17 1 1
    place delay2  inv_1          7.55 1 1
    place delay1  inv_2          8.93 1 1
    place tap_m1  tapvpwrvgnd_1 10.31 1
    place fill_m  fill_2        10.77 1

    # Row U, address complements under their columns
    place tap_u0  tapvpwrvgnd_1  0.65 2
    place inv1    inv_1          1.11 2 1
    place inv0    inv_1          2.49 2
    place fill_u0 fill_8         3.87 2
    place inv3    inv_1          7.55 2 1
    place inv2    inv_1          8.93 2
    place tap_u1  tapvpwrvgnd_1 10.31 2
    place fill_u1 fill_2        10.77 2

    # Row T, predecode NORs mirrored in pairs so that shared inputs meet
    # at the cell edges
    set x 0.65
    foreach {name sideways} {pa0 0 pa1 1 pa3 0 pa2 1} {
        place $name nor2_1 $x 3 $sideways
        set x [expr {$x + 1.38}]
    }
    place tap_t tapvpwrvgnd_1 $x 3
    set x [expr {$x + 0.46}]
    foreach {name sideways} {pb0 0 pb1 1 pb3 0 pb2 1} {
        place $name nor2_1 $x 3 $sideways
        set x [expr {$x + 1.38}]
    }
}

# ------------------------------------------------------------------------------
# Foot wiring
# ------------------------------------------------------------------------------
# Coordinates are absolute. The x of a pin contact lies within the pin's
# local interconnect, chosen so that the columns above it keep their spacing.
proc linetag_rowdec::foot_wiring {} {
    variable done_bottom
    set bdone $::linetag_done::bdone_x

    # Row B, pins at 1.76, bars at 0.96 and 2.19
    # clki, enl and donen
    contact 6.42 1.76
    contact 6.89 1.76
    bar 6.42 6.89 1.76
    via1 6.65 1.76
    contact 4.90 1.785
    via1 4.90 1.785
    contact 3.50 1.785 0.115
    riser 3.50 0.96 1.785
    contact 7.33 0.96
    bar 3.50 8.27 0.96
    contact 8.27 1.76
    riser 8.27 0.96 1.76

    # done into donen, bdoneb into done, bdone into bdoneb
    contact 7.74 1.76
    contact 8.79 2.19
    bar 7.74 8.79 2.19
    riser 7.74 1.76 2.19
    contact 9.12 1.76
    contact 9.805 1.76
    bar 9.12 9.805 1.76
    contact $bdone 1.76
    via1 $bdone 1.76

    # denb up to row M
    contact 5.95 2.24
    via1 5.95 2.24

    # Row M, pins at 4.16, bar at 4.56
    # The first link is thinner, to keep its spacing to the den landing.
    contact 3.90 4.16 0.115
    contact 5.22 4.16 0.115
    bar 3.90 5.22 4.16 0.115
    foreach {from to} {5.765 6.60  7.145 7.98  8.525 9.54} {
        contact $from 4.16
        contact $to 4.16
        bar $from $to 4.16
    }
    contact 10.06 4.16
    via1 5.95 4.56
    bar 5.95 10.06 4.56
    riser 10.06 4.16 4.56

    # den from the strap of the inv_8
    rect mcon 4.015 4.455 4.185 4.625
    rect m1   3.94 4.425 4.26 4.69
    via1 4.10 4.56

    # Row U, pins at 7.20, bar at 6.40, outputs at 7.63
    foreach x {1.96 2.895 8.40 9.345} {
        contact $x 7.20
        via1 $x 7.20
    }
    foreach x {3.455 9.76} {
        contact $x 7.63
        via1 $x 7.63
    }
    foreach {from to} {1.60 4.80  8.00 10.70} {
        contact $from 6.40
        bar $from $to 6.40
        via1 $to 6.40
    }

    # Row T, pins at 9.60, bar at 9.20, outputs at 10.40
    foreach x {0.91 1.77 2.29 3.15 3.67 4.53 5.05 5.91
               6.89 7.75 8.27 9.13 9.65 10.51 11.03 11.89} {
        contact $x 9.60
    }
    foreach {from to} {1.77 2.29  3.15 3.67  4.53 5.05  7.75 8.40  9.13 9.76  10.51 11.03} {
        bar $from $to 9.60
    }
    foreach x {1.96 3.455 4.80 8.40 9.76 10.70} {
        via1 $x 9.60
    }
    foreach {left right tap} {0.91 5.91 2.895  6.89 11.89 9.345} {
        bar $left $right 9.20
        foreach x [list $left $right] {
            rect m1 [expr {$x - 0.16}] 9.07 [expr {$x + 0.16}] 9.73
        }
        via1 $tap 9.20
    }
    foreach x {0.91 3.15 3.66 5.91 6.89 9.05 9.73 11.89} {
        contact $x 10.40
        via1 $x 10.40
    }

    # Columns from the bottom edge: al1, al0, enl, clki, al3, al2, bdone
    column 1.96  0 9.76
    column 2.895 0 9.36
    column 4.90  0 1.945
    column 6.65  0 1.92
    column 8.40  0 9.76
    column 9.345 0 9.36
    column $bdone 0 $done_bottom

    # Columns between rows: denb, alb0, alb1, alb2, alb3, den
    column 5.95  2.08 4.72
    column 3.455 7.47 9.76
    column 4.80  6.24 9.76
    column 9.76  7.47 9.76
    column 10.70 6.24 9.76
    column 4.10  4.40 $done_bottom 0.30
}

# ------------------------------------------------------------------------------
# Channel and predecode tracks
# ------------------------------------------------------------------------------
# Each NOR output rises from row T to its own bar in the channel and there
# turns to its track. A track that shares x with an output of another line
# takes a higher bar than that output, so that the two never overlap.
proc linetag_rowdec::tracks {} {
    variable channel
    variable top
    variable row_bottom
    variable pitch
    variable rows
    set pa_tracks $::linetag_rowgate::pa_tracks
    set pb_tracks $::linetag_rowgate::pb_tracks

    # Line  Output  Bar
    set jogs {
        pa0   0.91  0
        pa1   3.15  0
        pb3   9.73  1
        pa2   5.91  2
        pb0   6.89  3
        pb1   9.05  4
        pb2  11.89  5
    }
    foreach {line x level} $jogs {
        set y [lindex $channel $level]
        set index [string index $line 2]
        if {[string index $line 1] eq "a"} {
            set track [lindex $pa_tracks $index]
        } else {
            set track [lindex $pb_tracks $index]
        }
        column $x 10.24 [expr {$y + 0.16}]
        via1 $x $y
        bar [expr {min($x, $track)}] [expr {max($x, $track)}] $y
        via1 $track $y
        column $track [expr {$y - 0.16}] $top 0.30
    }

    # pa3 leaves row T under its own track
    column [lindex $pa_tracks 3] 10.24 $top 0.30

    # One via per row onto the rowgate's pa and pb bars
    set landing $::linetag_rowgate::landing
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [expr {$row_bottom + $row * $pitch}]
        foreach {name track} [list pa [lindex $pa_tracks [expr {$row % 4}]] \
                                   pb [lindex $pb_tracks [expr {$row / 4}]]] {
            set y [dict get $landing $name]
            if {$row % 2} {
                set y [expr {$pitch - $y}]
            }
            set y [expr {$bottom + $y}]
            rect via [expr {$track - 0.13}] [expr {$y - 0.13}] [expr {$track + 0.13}] [expr {$y + 0.13}]
        }
    }
}

# ------------------------------------------------------------------------------
# Substrate taps at the left edge of the stack
# ------------------------------------------------------------------------------
# The rowgate's only substrate tap lies right of its nwell column, which runs
# the full stack height, so the series stack at its left edge is out of the
# 15 um latch-up reach in the middle rows. A tap is added on every shared
# ground rail, in the corner that the stack leaves free.
proc linetag_rowdec::substrate_taps {} {
    variable row_bottom
    variable pitch
    variable rows
    for {set row 0} {$row <= $rows} {incr row 2} {
        set y [expr {$row_bottom + $row * $pitch}]
        rect psd  0.05 [expr {$y - 0.42}] 0.46 [expr {$y + 0.42}]
        rect li   0.17 [expr {$y - 0.165}] 0.34 [expr {$y + 0.165}]
        rect m1   0.10 [expr {$y - 0.145}] 0.41 [expr {$y + 0.145}]
        rect psc  0.17 [expr {$y - 0.085}] 0.34 [expr {$y + 0.085}]
        rect mcon 0.17 [expr {$y - 0.085}] 0.34 [expr {$y + 0.085}]
    }
}

# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------
proc linetag_rowdec::draw {} {
    variable output
    variable width
    variable height
    variable top
    variable row_bottom
    variable done_bottom
    variable pitch
    variable rows
    set stripes $::linetag_rowgate::stripes

    file delete -force [file join $output linetag_rowdec.mag]
    load linetag_rowdec
    units microns
    box -5um -5um 20um 60um
    select area
    delete

    # Rowgates, the done line below them, and the foot
    for {set row 0} {$row < $rows} {incr row} {
        place_row $row [expr {$row_bottom + $row * $pitch}]
    }
    box 0um [um $done_bottom] 0um [um $done_bottom]
    getcell linetag_done
    identify done_line
    select clear
    substrate_taps
    foot_cells
    foot_wiring
    tracks

    # Supply stripes through the foot, joined to its rails
    set vdd [dict get $stripes vdd]
    set vss [dict get $stripes vss]
    set vdd_width [dict get $::linetag_rowgate::stripe_width vdd]
    set vss_width [dict get $::linetag_rowgate::stripe_width vss]
    column $vdd 0 $done_bottom $vdd_width
    column $vss 0 $done_bottom $vss_width
    foreach y {0.24 5.68 11.12} {
        rect via [expr {$vdd - 0.13}] [expr {$y - 0.13}] [expr {$vdd + 0.13}] [expr {$y + 0.13}]
    }
    foreach y {2.96 8.40} {
        rect via [expr {$vss - 0.13}] [expr {$y - 0.13}] [expr {$vss + 0.13}] [expr {$y + 0.13}]
    }

    # Supply straps above row 15, at the heights of the array's own
    lassign [list [expr {$top + 0.30}] [expr {$top + 0.90}]] vdd_bottom vdd_top
    lassign [list [expr {$top + 1.30}] [expr {$top + 1.90}]] vss_bottom vss_top
    rect m3 0 $vdd_bottom $width $vdd_top
    rect m3 0 $vss_bottom $width $vss_top
    column $vdd $top $vdd_top $vdd_width
    column $vss $top $vss_top $vss_width
    via2 $vdd [expr {($vdd_bottom + $vdd_top) / 2.0}]
    via2 $vss [expr {($vss_bottom + $vss_top) / 2.0}]

    # Ports
    set index 1
    foreach {name x} {al0 2.895 al1 1.96 al2 9.345 al3 8.40 enl 4.90 clki 6.65} {
        pin $name m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.30 $index
        incr index
    }
    lassign $::linetag_rowgate::wordline low high
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [expr {$row_bottom + $row * $pitch}]
        if {$row % 2} {
            lassign [list [expr {$pitch - $high}] [expr {$pitch - $low}]] y0 y1
        } else {
            lassign [list $low $high] y0 y1
        }
        painted_pin wl$row m1 [expr {$width - 0.30}] [expr {$bottom + $y0}] \
            $width [expr {$bottom + $y1}] $index
        incr index
    }
    set x $::linetag_done::bdone_x
    pin bdone m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.30 $index
    incr index
    pin vdd m3 0 $vdd_bottom 0.30 $vdd_top $index
    incr index
    pin vss m3 0 $vss_bottom 0.30 $vss_top $index

    # A save to a path would rename the cell to that path, and the GDS top
    # cell with it, so the folder is set first.
    select clear
    cellname filepath linetag_rowdec $output
    save
    gds write [file join $output linetag_rowdec.gds]
}

linetag_rowdec::draw
quit -noprompt
