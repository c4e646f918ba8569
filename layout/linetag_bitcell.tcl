# ------------------------------------------------------------------------------
# linetag_bitcell.tcl    Six-transistor bitcell layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_bitcell {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable width    4.80
    variable height   1.875
    variable wordline {0.00 0.53 4.80 0.76}
    namespace import ::linetag_shapes::*
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Row k sits at y, and every odd row is flipped about its own centre line, so
# that rows share the supply edge at the top of the cell and keep the bitline
# edge, which obeys the half-spacing rule, at both ends of a stack.
proc linetag_bitcell::place_row {row y} {
    box 0um [format %.3fum $y] 0um [format %.3fum $y]
    getcell linetag_bitcell
    identify bit$row
    if {$row % 2} {
        upsidedown
        move to 0um [format %.3fum $y]
    }
}

# Wordline metal1 of a row, relative to the bottom of that row
proc linetag_bitcell::wordline_box {row} {
    variable height
    variable wordline
    lassign $wordline x0 y0 x1 y1
    if {$row % 2} {
        return [list $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]]
    }
    return $wordline
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc linetag_bitcell::draw {} {
    variable root
    variable width
    variable height
    set top $height

    load linetag_bitcell
    box -5um -5um 10um 10um
    select area
    delete

    # wells and diffusion
    rect nwell 1.415 0.635 3.385 $top
    rect ndiff 0.540 0.135 0.960 0.800
    rect ndiff 0.235 0.800 1.075 1.740
    rect ndiff 3.840 0.135 4.260 0.800
    rect ndiff 3.725 0.800 4.565 1.740
    rect pdiff 1.595 0.815 2.015 1.495
    rect pdiff 2.785 0.815 3.205 1.495
    rect nsd   2.285 1.285 2.515 1.695
    rect psd   1.230 0.135 1.640 0.405

    # access gates with their wordline contacts outside the cell
    rect poly  0.105 0.310 0.410 0.640
    rect poly  0.410 0.400 1.090 0.550
    rect poly  3.710 0.400 4.390 0.550
    rect poly  4.390 0.310 4.695 0.640

    # inverter gates, each bent down to its cross-coupling contact
    rect poly  0.105 1.080 2.445 1.230
    rect poly  2.295 0.445 2.445 1.230
    rect poly  2.235 0.445 2.505 0.775
    rect poly  2.655 1.080 4.695 1.230
    rect poly  3.300 0.105 3.450 1.230
    rect poly  3.230 0.105 3.500 0.435

    # local interconnect
    rect li    0.585 0.175 0.915 0.345
    rect li    3.885 0.175 4.215 0.345
    rect li    0.155 0.310 0.325 0.730
    rect li    4.475 0.310 4.645 0.730
    rect li    1.350 0.105 1.520 0.435
    rect li    0.740 1.285 1.070 1.455
    rect li    3.730 1.285 4.060 1.455
    rect li    1.640 1.285 3.160 1.455
    rect li    2.315 1.285 2.485 1.655

    # storage node q to the right gate
    rect li    0.585 0.605 1.890 0.775
    rect li    1.720 0.185 1.890 1.105
    rect li    1.720 0.185 3.530 0.355

    # storage node qb to the left gate
    rect li    2.205 0.525 3.080 0.695
    rect li    2.910 0.525 3.080 1.105
    rect li    2.910 0.855 4.215 1.025

    # diffusion and poly contacts
    rect ndc   0.665 0.175 0.835 0.345
    rect ndc   3.965 0.175 4.135 0.345
    rect ndc   0.665 0.605 0.835 0.775
    rect ndc   3.965 0.855 4.135 1.025
    rect ndc   0.820 1.285 0.990 1.455
    rect ndc   3.810 1.285 3.980 1.455
    rect pdc   1.720 0.855 1.890 1.025
    rect pdc   2.910 0.855 3.080 1.025
    rect pdc   1.720 1.285 1.890 1.455
    rect pdc   2.910 1.285 3.080 1.455
    rect nsc   2.315 1.405 2.485 1.575
    rect psc   1.350 0.185 1.520 0.355
    rect pc    0.155 0.390 0.325 0.560
    rect pc    4.475 0.390 4.645 0.560
    rect pc    2.285 0.525 2.455 0.695
    rect pc    3.280 0.185 3.450 0.355

    # metal1: wordline, bitline landings, supply landings
    # The two ground tracks are joined by a bar under the supply landing, so
    # that the right pull-down source does not rely on the substrate.
    rect m1    0.000 0.530 $width 0.760
    rect m1    0.590 0.130 0.910 0.390
    rect m1    3.890 0.130 4.210 0.390
    rect m1    1.290 0.130 1.660 0.390
    rect m1    0.760 1.255 1.660 $top
    rect m1    3.140 1.255 4.040 $top
    rect m1    2.240 1.255 2.560 $top
    rect m1    1.350 0.900 3.450 1.115
    rect m1    1.350 0.900 1.660 1.255
    rect m1    3.140 0.900 3.450 1.255
    rect mcon  0.665 0.175 0.835 0.345
    rect mcon  3.965 0.175 4.135 0.345
    rect mcon  0.155 0.560 0.325 0.730
    rect mcon  4.475 0.560 4.645 0.730
    rect mcon  1.350 0.185 1.520 0.355
    rect mcon  0.820 1.285 0.990 1.455
    rect mcon  3.810 1.285 3.980 1.455
    rect mcon  2.315 1.285 2.485 1.455

    # metal2 tracks and vias
    tracks 0 $top
    rect via   0.620 0.130 0.880 0.390
    rect via   3.920 0.130 4.180 0.390
    rect via   1.370 0.130 1.630 0.390
    rect via   1.370 1.575 1.630 1.835
    rect via   3.170 1.575 3.430 1.835
    rect via   2.270 1.575 2.530 1.835

    # ports
    pin bl  m2 0.60 0.80 0.90 1.10 1
    pin blb m2 3.90 0.80 4.20 1.10 2
    pin wl  m1 0.00 0.53 0.40 0.76 3
    pin vdd m2 2.25 0.80 2.55 1.10 4
    pin vss m2 1.35 0.40 1.65 0.70 5

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_bitcell.mag]
}

linetag_bitcell::draw
