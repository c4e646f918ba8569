# ------------------------------------------------------------------------------
# linetag_column.tcl    Sixteen cells over precharge, write and sense
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_column {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build layout]
    variable gap    1.40
    namespace import ::linetag_shapes::*
}

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
file mkdir $linetag_column::output
foreach cell {linetag_sense_amp linetag_write_driver linetag_precharge linetag_bitcell} {
    source [file join $linetag_column::root layout $cell.tcl]
}
addpath $linetag_column::output

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc linetag_column::place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
}

proc linetag_column::tag {name layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
proc linetag_column::draw {} {
    variable output
    variable gap

    file delete -force [file join $output linetag_column.mag]
    load linetag_column
    box -5um -5um 10um 200um
    select area
    delete

    # Periphery, sense amplifier at the bottom
    set sense_height  $::linetag_sense_amp::height
    set write_bottom  [expr {$sense_height + $gap}]
    set charge_bottom [expr {$write_bottom + $::linetag_write_driver::height}]
    set charge_top    [expr {$charge_bottom + $::linetag_precharge::height}]
    place linetag_sense_amp    0 0
    tracks $sense_height $write_bottom
    place linetag_write_driver 0 $write_bottom
    place linetag_precharge    0 $charge_bottom

    # DIN runs down on metal3 to the bottom edge, over the VDD track
    rect m3 2.25 0 2.55 $write_bottom

    # Cells, mirrored in pairs
    set cell_bottom [expr {$charge_top + $gap}]
    tracks $charge_top $cell_bottom
    set cell_height $::linetag_bitcell::height
    for {set row 0} {$row < 16} {incr row} {
        linetag_bitcell::place_row $row [expr {$cell_bottom + $row * $cell_height}]
    }

    # Ports
    set index 1
    for {set row 0} {$row < 16} {incr row} {
        set wordline [linetag_bitcell::wordline_box $row]
        lassign $wordline x0 y0 x1 y1
        set y0 [expr {$cell_bottom + $row * $cell_height + $y0}]
        set y1 [expr {$cell_bottom + $row * $cell_height + $y1}]
        pin wl$row m1 $x0 $y0 $x1 $y1 $index
        incr index
    }
    foreach {name layer x0 y0 x1 y1} [list \
        bdt m1 0.10 [expr {$charge_bottom + 5.60}] 0.40 [expr {$charge_bottom + 5.85}] \
        wce m1 0.10 [expr {$charge_bottom + 6.14}] 0.40 [expr {$charge_bottom + 6.39}]] {
        pin $name $layer $x0 $y0 $x1 $y1 $index
        incr index
    }
    lassign $::linetag_sense_amp::sae sae_bottom sae_top
    pin sae m1 4.40 $sae_bottom 4.70 $sae_top $index
    incr index
    pin din m3 2.25 0 2.55 0.30 $index
    incr index
    pin q   m2 0.60 0 0.90 0.30 $index
    incr index

    # Supplies and bitlines, named in the lower gap
    set y0 [expr {$sense_height + 0.55}]
    set y1 [expr {$sense_height + 0.85}]
    pin vdd m2 2.25 $y0 2.55 $y1 $index
    incr index
    pin vss m2 1.35 $y0 1.65 $y1 $index
    pin vss m2 3.15 $y0 3.45 $y1 $index
    tag bl  m2 0.60 $y0 0.90 $y1
    tag blb m2 3.90 $y0 4.20 $y1

    select clear
    save [file join $output linetag_column.mag]
    gds write [file join $output linetag_column.gds]
}

linetag_column::draw
quit -noprompt
