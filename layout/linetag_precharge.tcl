# ------------------------------------------------------------------------------
# linetag_precharge.tcl    Precharge and bit-select layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_precharge {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable width  4.80
    variable height 6.70
    namespace import ::linetag_shapes::*
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc linetag_precharge::draw {} {
    variable root
    variable width
    variable height

    load linetag_precharge
    box -5um -5um 10um 12um
    select area
    delete

    # wells and diffusion
    rect nwell 0 0 $width 4.42
    rect pdiff 0.585 0.30 4.215 1.30
    rect pdiff 1.80 1.70 3.00 2.20
    rect pdiff 1.14 2.90 1.83 4.20
    rect pdiff 1.83 2.70 3.22 4.20
    rect nsd   0.35 3.05 0.85 3.85
    rect ndiff 1.14 4.80 1.83 5.45
    rect ndiff 1.83 4.80 2.53 5.22
    rect ndiff 2.53 4.80 3.22 5.45
    rect psd   3.50 4.85 4.30 5.21

    # precharge and equaliser gates on one comb
    pair poly 0.85 0.17 1.00 1.60
    rect poly 0.85 1.43 3.95 1.60
    rect poly 2.325 1.43 2.475 2.33
    rect poly 1.13 1.43 1.40 1.95

    # inverter and nor gates, high threshold on the pmos side
    rect poly 1.405 2.77 1.555 5.89
    rect poly 2.105 2.57 2.255 6.43
    rect poly 2.805 2.57 2.955 5.89
    rect poly 1.345 5.56 1.615 5.89
    rect poly 2.045 6.10 2.315 6.43
    rect poly 2.745 5.56 3.015 5.89
    rect pfethvt 1.405 2.90 1.555 4.20
    rect pfethvt 2.105 2.70 2.255 4.20
    rect pfethvt 2.805 2.70 2.955 4.20

    # local interconnect
    pair li 0.625 0.295 0.795 1.305
    rect li 2.315 0.295 2.485 1.305
    pair li 1.84 1.785 2.01 2.115
    rect li 0.525 3.115 0.695 3.785
    rect li 1.18 1.62 1.35 5.17
    rect li 1.745 3.045 1.915 4.055
    rect li 3.01 2.775 3.18 4.55
    rect li 1.82 4.38 3.18 4.55
    rect li 2.445 4.38 2.615 5.17
    rect li 1.745 4.84 1.915 5.17
    rect li 3.01 4.84 4.235 5.17
    rect li 1.315 5.64 1.645 5.81
    rect li 2.715 5.64 3.045 5.81
    rect li 2.015 6.18 2.345 6.35

    # contacts to diffusion and poly
    foreach x {0.625 2.315 4.005} {
        cuts pdc $x 0.36 [expr {$x + 0.17}] 1.24
    }
    pair pdc 1.84 1.865 2.01 2.035
    foreach x {1.18 1.745} {
        cuts pdc $x 2.96 [expr {$x + 0.17}] 4.14
    }
    cuts pdc 3.01 2.76 3.18 4.14
    foreach x {1.18 1.745 2.445 3.01} {
        cuts ndc $x 4.92 [expr {$x + 0.17}] 5.09
    }
    cuts nsc 0.525 3.115 0.695 3.785
    cuts psc 3.62 4.92 4.18 5.09
    rect pc 1.18 1.70 1.35 1.87
    rect pc 1.395 5.64 1.565 5.81
    rect pc 2.795 5.64 2.965 5.81
    rect pc 2.095 6.18 2.265 6.35

    # metal1
    pair m1 0.595 0.645 0.905 2.10
    pair m1 0.595 1.80 2.04 2.10
    rect m1 2.27 0.64 2.53 0.96
    rect m1 0.495 3.40 2.56 3.70
    rect m1 1.82 4.30 2.08 4.63
    rect m1 1.37 4.84 3.43 5.17
    rect m1 0 5.60 $width 5.85
    rect m1 0 6.14 $width 6.39
    pair mcon 0.625 0.715 0.795 0.885
    rect mcon 2.315 0.715 2.485 0.885
    pair mcon 1.84 1.865 2.01 2.035
    rect mcon 0.525 3.465 0.695 3.635
    rect mcon 1.745 3.465 1.915 3.635
    rect mcon 1.87 4.38 2.04 4.55
    rect mcon 1.745 4.92 1.915 5.09
    rect mcon 3.215 4.92 3.385 5.09
    rect mcon 1.395 5.64 1.565 5.81
    rect mcon 2.795 5.64 2.965 5.81
    rect mcon 2.095 6.18 2.265 6.35

    # metal2 tracks and the bit-select riser
    tracks 0 $height
    rect m2 1.82 0 2.08 4.63
    pair via 0.62 1.10 0.88 1.36
    rect via 2.27 0.67 2.53 0.93
    rect via 2.27 3.42 2.53 3.68
    rect via 1.82 4.335 2.08 4.595
    rect via 1.37 4.875 1.63 5.135
    rect via 3.17 4.875 3.43 5.135

    # ports
    pin bl  m2 0.60 2.60 0.90 2.90 1
    pin blb m2 3.90 2.60 4.20 2.90 2
    pin bdt m1 0.10 5.60 0.40 5.85 3
    pin wce m1 0.10 6.14 0.40 6.39 4
    pin bs  m2 1.82 2.60 2.08 2.90 5
    pin vdd m2 2.25 2.60 2.55 2.90 6
    pin vss m2 1.35 2.60 1.65 2.90 7
    pin vss m2 3.15 2.60 3.45 2.90 7

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_precharge.mag]
}

linetag_precharge::draw
