# ------------------------------------------------------------------------------
# linetag_write_driver.tcl    Write driver layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_write_driver {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable width  4.80
    variable height 5.65
    namespace import ::linetag_shapes::*
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc linetag_write_driver::draw {} {
    variable root
    variable width
    variable height

    load linetag_write_driver
    box -5um -5um 10um 12um
    select area
    delete

    # wells and diffusion
    rect nwell 0 3.65 $width $height
    rect psd   0.40 0.32 1.635 0.61
    rect psd   2.275 0.32 4.40 0.61
    pair ndiff 0.585 1.31 1.625 3.31
    rect ndiff 2.06 1.50 2.74 2.15
    rect pdiff 2.06 3.99 2.74 5.29
    rect nsd   3.05 4.30 3.95 4.90

    # select gates and their shared bar
    rect poly 0.85 0.80 3.95 0.97
    rect poly 1.79 0.75 2.12 1.02
    pair poly 0.85 0.80 1.00 3.44

    # data gates
    pair poly 1.21 1.18 1.36 3.83
    pair poly 1.21 3.50 1.48 3.83

    # data inverter gate
    rect poly 2.325 1.37 2.475 5.42
    rect poly 2.40 3.50 2.67 3.83

    # local interconnect
    rect li 0.44 0.36 4.36 0.57
    pair li 0.625 1.295 0.795 3.325
    pair li 1.415 0.36 1.585 3.325
    rect li 1.79 0.80 2.12 0.97
    pair li 1.26 3.50 1.43 3.83
    rect li 1.26 3.58 2.27 3.75
    rect li 2.10 1.49 2.27 5.145
    rect li 2.53 0.36 2.70 2.16
    rect li 2.45 3.50 2.62 3.83
    rect li 2.53 4.135 2.70 5.145
    rect li 2.53 4.505 4.005 4.695

    # contacts to diffusion and poly
    cuts psc 0.52 0.38 1.515 0.55
    cuts psc 2.395 0.38 4.28 0.55
    foreach x {0.625 1.415 3.215 4.005} {
        cuts ndc $x 1.37 [expr {$x + 0.17}] 3.25
    }
    cuts ndc 2.10 1.56 2.27 2.09
    cuts ndc 2.53 1.56 2.70 2.09
    cuts pdc 2.10 4.05 2.27 5.23
    cuts pdc 2.53 4.05 2.70 5.23
    cuts nsc 3.125 4.515 3.875 4.685
    rect pc 1.87 0.80 2.04 0.97
    pair pc 1.26 3.58 1.43 3.75
    rect pc 2.45 3.58 2.62 3.75

    # metal1
    rect m1 2.30 3.53 3.70 3.80
    rect m1 2.70 3.49 3.00 3.84
    pair m1 0.595 1.97 0.905 2.31
    pair m1 1.37 1.97 1.63 2.31
    rect m1 1.82 0.70 2.08 1.07
    rect m1 2.27 4.82 2.73 5.14
    pair mcon 0.625 2.055 0.795 2.225
    pair mcon 1.415 2.055 1.585 2.225
    rect mcon 1.87 0.80 2.04 0.97
    rect mcon 3.37 3.58 3.54 3.75
    rect mcon 2.45 3.58 2.62 3.75
    rect mcon 2.53 4.895 2.70 5.065

    # metal2 tracks and the bit-select riser
    tracks 0 $height
    rect m2 1.82 0.70 2.08 $height
    pair via 0.62 2.01 0.88 2.27
    pair via 1.37 2.01 1.63 2.27
    rect via 1.82 0.755 2.08 1.015
    rect via 2.27 4.85 2.53 5.11

    # DIN drops to the bottom edge on metal3, over the VDD track
    rect m2 2.70 3.49 3.00 4.34
    rect via 2.72 3.535 2.98 3.795
    rect via2 2.71 4.01 2.99 4.29
    rect m3 2.25 3.96 3.04 4.34
    rect m3 2.25 0 2.55 4.34

    # ports
    pin bl  m2 0.60 2.60 0.90 2.90 1
    pin blb m2 3.90 2.60 4.20 2.90 2
    pin bs  m2 1.82 2.60 2.08 2.90 3
    pin din m3 2.25 0 2.55 0.30 4
    pin vdd m2 2.25 2.60 2.55 2.90 5
    pin vss m2 1.35 2.60 1.65 2.90 6
    pin vss m2 3.15 2.60 3.45 2.90 6

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_write_driver.mag]
}

linetag_write_driver::draw
