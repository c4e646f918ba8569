# ------------------------------------------------------------------------------
# linetag_core.tcl    Row decoder abutted to the array
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_core {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build layout]

    # The array's periphery has nwell to its left edge over y 32.90 to 39.32
    # (write driver and precharge), and the foot's kit rows end 0.56 to 1.02 um
    # short of the decoder's right edge. Those wells are bridged, since both
    # sit at VDD and a gap under 1.27 um breaks the nwell spacing rule. Each
    # entry is a foot well band in decoder y and the x where the bridge starts.
    variable array_well {32.90 39.32}
    variable bridges    {{4.265 7.095 11.80} {9.705 11.31 12.20}}
    namespace import ::linetag_shapes::*
}
addpath $linetag_core::output

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Labels of a saved cell, name -> {layer x0 y0 x1 y1} in um. The .mag file is
# read as text, so the core follows its blocks when their pins move.
proc linetag_core::labels_of {cell} {
    variable output
    set scale 0.01
    set found [dict create]
    set handle [open [file join $output $cell.mag]]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+(\S+)} \
                 $line -> layer x0 y0 x1 y1 name]} {
            dict set found $name [list $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                                              [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $handle
    return $found
}

# A label in the parent names a child's net only over parent paint, so the
# label box is painted as well.
proc linetag_core::painted_pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer $x0 $y0 $x1 $y1 $index
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
proc linetag_core::draw {} {
    variable output

    set array   [labels_of linetag_array]
    set decoder [labels_of linetag_rowdec]
    foreach {cell labels} [list linetag_array $array linetag_rowdec $decoder] {
        if {![dict exists $labels wl0]} {
            error "$cell has no label wl0"
        }
    }

    # The decoder's wl0 pin ends at its right edge, level with the array's
    lassign [dict get $array wl0] layer array_x0 array_y0 array_x1 array_y1
    lassign [dict get $decoder wl0] layer decoder_x0 decoder_y0 decoder_x1 decoder_y1
    set dx [expr {-$decoder_x1}]
    set dy [expr {$array_y0 - $decoder_y0}]

    file delete -force [file join $output linetag_core.mag]
    load linetag_core
    box -100um -100um 200um 200um
    select area
    delete

    box 0um 0um 0um 0um
    getcell linetag_array
    identify xarr
    box [format %.3fum $dx] [format %.3fum $dy] [format %.3fum $dx] [format %.3fum $dy]
    getcell linetag_rowdec
    identify xdec
    select clear

    # Well bridges
    variable array_well
    variable bridges
    lassign $array_well well_bottom well_top
    foreach bridge $bridges {
        lassign $bridge band_bottom band_top start
        set y0 [expr {max($band_bottom + $dy, $well_bottom)}]
        set y1 [expr {min($band_top + $dy, $well_top)}]
        if {$y1 > $y0} {
            rect nwell [expr {$start + $dx}] $y0 0 $y1
        }
    }

    # Ports in the order of spice/linetag_core.spice
    set names {al0 al1 al2 al3 enl clki bdt wce sae}
    foreach prefix {dl q wl} {
        for {set index 0} {$index < 16} {incr index} {
            lappend names $prefix$index
        }
    }
    lappend names bdone vdd vss

    set index 1
    foreach name $names {
        if {[dict exists $array $name]} {
            lassign [dict get $array $name] layer x0 y0 x1 y1
        } elseif {[dict exists $decoder $name]} {
            lassign [dict get $decoder $name] layer x0 y0 x1 y1
            set x0 [expr {$x0 + $dx}]
            set x1 [expr {$x1 + $dx}]
            set y0 [expr {$y0 + $dy}]
            set y1 [expr {$y1 + $dy}]
        } else {
            error "no block has a label $name"
        }
        painted_pin $name $layer $x0 $y0 $x1 $y1 $index
        incr index
    }

    select clear
    cellname filepath linetag_core $output
    save
    gds write [file join $output linetag_core.gds]
}

linetag_core::draw
quit -noprompt
