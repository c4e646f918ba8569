# ------------------------------------------------------------------------------
# linetag_done.tcl    Done line precharge and bdone inverter layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

# The cell carries the rowgate's stripes, so it reads their places.
if {![namespace exists linetag_rowgate]} {
    source [file join [file dirname [file normalize [info script]]] linetag_rowgate.tcl]
}

namespace eval linetag_done {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable width   $::linetag_rowgate::width
    variable height  2.00
    variable bdone_x 10.27
    namespace import ::linetag_shapes::*
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A 0.26 um via1 with its metal1 landing, 0.03 um longer each side in x
proc linetag_done::via1 {x y} {
    rect m1  [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Contact row along x over y0..y1 with its local interconnect strip
proc linetag_done::strip {layer x0 y0 x1 y1} {
    cuts $layer $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# The three devices lie on their sides in one strip, with sources below the
# gate and drains above. The nwell column continues the rowgate's own, so
# that the two wells join where row 0 sits on this cell.
proc linetag_done::draw {} {
    variable root
    variable width
    variable height
    variable bdone_x
    set top $height
    set stripes $::linetag_rowgate::stripes

    load linetag_done
    box -5um -5um 20um 10um
    select area
    delete

    # wells and taps
    rect nwell 4.30 0 9.64 $top
    rect nsd   6.55 0.60 6.85 1.33
    rect nsc   6.615 0.78 6.785 0.95
    rect li    6.535 0.66 6.865 0.95
    rect psd   11.25 0.60 11.55 1.33
    rect psc   11.315 0.78 11.485 0.95
    rect li    11.235 0.66 11.565 0.95

    # M1 precharge of doneb, gate den
    # 0.84 um is weaker than one row's 0.84 um nmos pull-down, so doneb
    # falls while a wordline is high.
    rect pdiff 5.30 0.60 6.14 1.33
    rect poly  5.17 0.89 6.27 1.04
    rect poly  4.77 0.83 5.17 1.10
    rect pc    4.85 0.88 5.02 1.05
    rect li    4.77 0.88 5.10 1.05
    strip pdc  5.36 0.66 6.08 0.83
    strip pdc  5.36 1.10 6.08 1.27
    rect li    5.28 1.10 5.45 1.735

    # M2 and M3, the bdone inverter on one gate
    # inv_1 sizes. The pmos is high threshold because it is off while doneb
    # rests high.
    rect pdiff   8.46 0.60 9.46 1.33
    rect ndiff   9.98 0.60 10.98 1.33
    rect poly    8.33 0.89 11.11 1.04
    rect pfethvt 8.46 0.89 9.46 1.04
    rect poly    7.92 0.83 8.33 1.10
    rect pc      8.00 0.88 8.17 1.05
    rect li      7.92 0.88 8.25 1.05
    rect li      8.00 0.88 8.17 1.735
    strip pdc    8.52 0.66 9.40 0.83
    strip ndc    10.04 0.66 10.92 0.83
    cuts pdc     8.52 1.10 9.40 1.27
    cuts ndc     10.04 1.10 10.92 1.27
    rect li      8.44 1.10 11.00 1.27

    # metal1, supplies below the gates and doneb above the drains
    rect m1    5.30 0.615 9.56 0.875
    rect m1    9.98 0.615 11.55 0.875
    rect m1    5.22 1.475 12.06 1.735
    foreach x {5.40 5.80 6.615 8.55 8.93 9.31 10.07 10.45 10.83 11.315} {
        rect mcon $x 0.66 [expr {$x + 0.17}] 0.83
    }
    rect mcon  5.28 1.52 5.45 1.69
    rect mcon  8.00 1.52 8.17 1.69
    rect mcon  4.85 0.88 5.02 1.05

    # den to the gate of M1
    set den [dict get $stripes den]
    rect m1 [expr {$den - 0.16}] 0.835 5.08 1.095
    rect via [expr {$den - 0.13}] 0.835 [expr {$den + 0.13}] 1.095

    # bdone leaves downwards on metal2
    rect mcon [expr {$bdone_x - 0.085}] 1.10 [expr {$bdone_x + 0.085}] 1.27
    via1 $bdone_x 1.185
    rect m2 [expr {$bdone_x - 0.13}] 0 [expr {$bdone_x + 0.13}] 1.345

    # Stripes. The doneb stripe lies 0.425 um from the right edge, so it
    # stops at a jog to x = 11.90 just below the top, where the rowgate's
    # own stripe takes over.
    foreach name {den vdd vss} {
        set x [dict get $stripes $name]
        rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $top
    }
    via1 [dict get $stripes vdd] 0.745
    via1 [dict get $stripes vss] 0.745
    set doneb [dict get $stripes doneb]
    via1 11.90 1.605
    rect m2 11.74 1.475 [expr {$doneb + 0.15}] 1.735
    rect m2 [expr {$doneb - 0.15}] 1.475 [expr {$doneb + 0.15}] $top

    # ports
    pin den   m2 [expr {$den - 0.15}] 1.40 [expr {$den + 0.15}] 1.70 1
    pin doneb m2 [expr {$doneb - 0.15}] 1.70 [expr {$doneb + 0.15}] 1.95 2
    pin bdone m2 [expr {$bdone_x - 0.13}] 0.00 [expr {$bdone_x + 0.13}] 0.30 3
    set x [dict get $stripes vdd]
    pin vdd   m2 [expr {$x - 0.15}] 1.40 [expr {$x + 0.15}] 1.70 4
    set x [dict get $stripes vss]
    pin vss   m2 [expr {$x - 0.15}] 1.40 [expr {$x + 0.15}] 1.70 5

    # Abutment box of the rowgate's width, which getcell places by
    box 0um 0um [format %.3fum $width] [format %.3fum $height]
    units internal
    property FIXED_BBOX [box values]
    units default

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_done.mag]
}

linetag_done::draw
