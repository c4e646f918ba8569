# ------------------------------------------------------------------------------
# linetag_array.tcl    Sixteen drawn columns abutted at pitch
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_array {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable output     [file join $root build layout]
    variable columns    16
    variable pitch      4.80
    variable vdd_tracks {2.40}
    variable vss_tracks {1.50 3.30}
    variable via_size   0.28
    variable vdd_strap  {0.30 0.90}
    variable vss_strap  {1.30 1.90}
    variable edge_width 0.30
    namespace import ::linetag_shapes::*
}
addpath $linetag_array::output

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Layer and box (um) of a label in the top cell of the column. The ports are
# read from the column itself, so the array follows the column when they move.
proc linetag_array::port_of {name} {
    findlabel $name
    set area [box values]
    select area
    foreach found [lindex [what -list] 1] {
        lassign $found text layer
        if {$text eq $name} {
            select clear
            return [list $layer {*}$area]
        }
    }
    error "linetag_column has no label $name"
}

# x of a point of column k, whose odd copies are mirrored about their centre
proc linetag_array::column_x {column x} {
    variable pitch
    if {$column % 2} {
        return [expr {($column + 1) * $pitch - $x}]
    }
    return [expr {$column * $pitch + $x}]
}

# A label in the parent names a child's net only over parent paint, so the
# label box is painted as well.
proc linetag_array::painted_pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer $x0 $y0 $x1 $y1 $index
}

proc linetag_array::via2 {x y} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
proc linetag_array::draw {} {
    variable output
    variable columns
    variable pitch
    variable vdd_tracks
    variable vss_tracks
    variable vdd_strap
    variable vss_strap
    variable edge_width

    # Ports of one column
    load linetag_column
    units microns
    box 0um 0um 0um 0um
    select top cell
    set top [lindex [box values] 3]
    set names {bdt wce sae din q}
    for {set row 0} {$row < 16} {incr row} {
        lappend names wl$row
    }
    foreach name $names {
        set port($name) [port_of $name]
    }
    select clear

    file delete -force [file join $output linetag_array.mag]
    load linetag_array
    box -5um -5um [format %.3fum [expr {$columns * $pitch + 5}]] [format %.3fum [expr {$top + 10}]]
    select area
    delete

    # Columns, odd ones mirrored so that neighbours share like edges
    for {set column 0} {$column < $columns} {incr column} {
        set x [format %.3fum [expr {$column * $pitch}]]
        box $x 0um $x 0um
        getcell linetag_column
        identify col$column
        if {$column % 2} {
            sideways
            move to $x 0um
        }
    }
    select clear

    # Supply straps above the top edge
    set width [expr {$columns * $pitch}]
    lassign $vdd_strap vdd_bottom vdd_top
    lassign $vss_strap vss_bottom vss_top
    set vdd_bottom [expr {$top + $vdd_bottom}]
    set vdd_top    [expr {$top + $vdd_top}]
    set vss_bottom [expr {$top + $vss_bottom}]
    set vss_top    [expr {$top + $vss_top}]
    rect m3 0 $vdd_bottom $width $vdd_top
    rect m3 0 $vss_bottom $width $vss_top

    # Track extensions and vias
    for {set column 0} {$column < $columns} {incr column} {
        foreach track $vdd_tracks {
            set x [column_x $column $track]
            rect m2 [expr {$x - 0.15}] $top [expr {$x + 0.15}] $vdd_top
            via2 $x [expr {($vdd_bottom + $vdd_top) / 2.0}]
        }
        foreach track $vss_tracks {
            set x [column_x $column $track]
            rect m2 [expr {$x - 0.15}] $top [expr {$x + 0.15}] $vss_top
            via2 $x [expr {($vss_bottom + $vss_top) / 2.0}]
        }
    }

    # Shared lines at the left edge
    set index 1
    set shared {}
    for {set row 0} {$row < 16} {incr row} {
        lappend shared wl$row
    }
    lappend shared bdt wce sae
    foreach name $shared {
        lassign $port($name) layer x0 y0 x1 y1
        painted_pin $name $layer 0 $y0 $edge_width $y1 $index
        incr index
    }

    # Data in and out, at each column's own ports
    foreach {name array_name} {din dl q q} {
        lassign $port($name) layer x0 y0 x1 y1
        for {set column 0} {$column < $columns} {incr column} {
            set left  [column_x $column $x0]
            set right [column_x $column $x1]
            if {$left > $right} {
                lassign [list $right $left] left right
            }
            painted_pin $array_name$column $layer $left $y0 $right $y1 $index
            incr index
        }
    }

    # Supplies
    pin vdd m3 0 $vdd_bottom $edge_width $vdd_top $index
    incr index
    pin vss m3 0 $vss_bottom $edge_width $vss_top $index

    # A save to a path would rename the cell to that path, and the GDS top
    # cell with it, so the folder is set first.
    select clear
    cellname filepath linetag_array $output
    save
    gds write [file join $output linetag_array.gds]
}

linetag_array::draw
quit -noprompt
