# ------------------------------------------------------------------------------
# linetag_sense_amp.tcl    Latch sense amplifier layout
# ------------------------------------------------------------------------------

namespace eval linetag_sense_amp {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable width  4.80
    variable height 20.26
    # Every row below is placed in drawing coordinates and lifted by this
    # amount, so that the bottom substrate tap keeps its implant off the edge.
    variable lift   0.15
    # The tail and everything above it sit this much higher, over the tail
    # delay inverter.
    variable raise  2.71
    variable offset 0
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc linetag_sense_amp::rect {layer x0 y0 x1 y1} {
    variable lift
    variable offset
    set base [expr {$lift + $offset}]
    box values [format %.3fum $x0] [format %.3fum [expr {$y0 + $base}]] \
        [format %.3fum $x1] [format %.3fum [expr {$y1 + $base}]]
    paint $layer
}

proc linetag_sense_amp::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Diffusion contacts in a column at x over the diffusion span y0..y1,
# with the local interconnect strip that covers them.
proc linetag_sense_amp::column {layer x y0 y1} {
    set count [expr {int(($y1 - $y0 - 0.12 + 0.17) / 0.34 + 1e-6)}]
    set span  [expr {0.34 * $count - 0.17}]
    set start [expr {round(200 * ($y0 + ($y1 - $y0 - $span) / 2.0)) / 200.0}]
    rect li [expr {$x - 0.085}] [expr {$start - 0.08}] \
        [expr {$x + 0.085}] [expr {$start + $span + 0.08}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + 0.34 * $i}]
        rect $layer [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}

# Poly contact with its poly and local interconnect pads, taller than wide.
proc linetag_sense_amp::gate {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.17}]  [expr {$x + 0.085}] [expr {$y + 0.17}]
    square pc $x $y 0.085
}

proc linetag_sense_amp::mcon {x y} {
    square mcon $x $y 0.085
}

proc linetag_sense_amp::via {x y} {
    square via1 $x $y 0.13
}

# Rows drawn after this call sit higher by the given amount.
proc linetag_sense_amp::shift {amount} {
    variable offset
    set offset $amount
}

proc linetag_sense_amp::pin {name layer x0 y0 x1 y1 index} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc linetag_sense_amp::draw {} {
    variable root
    variable width
    variable height
    variable lift
    variable raise

    load linetag_sense_amp
    box values -5um -5um 10um 25um
    select area
    delete
    shift 0

    # The latch, isolation and tail devices repeat at a pitch of 1.34 um
    # (source, gate, drain). The bit select gates are mirrored about the
    # centre of the drain pair at x = 2.85.
    set source {1.40 2.74}
    set latch  {1.79 3.13}
    set drain  {2.18 3.52}
    set island {{1.255 2.325} {2.595 3.665}}

    # ---------------------------------------------------------------------------
    # Supply tracks, wells and substrate taps
    # ---------------------------------------------------------------------------

    set top [expr {$height - $lift}]
    foreach x {1.50 2.40 3.30} {
        rect m2 [expr {$x - 0.15}] [expr {-$lift}] [expr {$x + 0.15}] $top
    }

    rect nwell 0 2.72 $width 6.76

    # bottom substrate tap
    rect psd 0.35 0.17 4.45 0.47
    rect li  0.35 0.17 4.45 0.45
    rect m1  0.25 0.16 4.55 0.48
    foreach x {0.60 1.50 2.40 3.30 4.20} {
        square psc $x 0.32 0.085
        mcon $x 0.32
    }
    via 1.50 0.32
    via 3.30 0.32

    # well tap between the logic rows
    rect nsd 2.70 4.20 3.00 4.70
    square nsc 2.85 4.45 0.085

    # ---------------------------------------------------------------------------
    # Output latch row (nfets below, pfets above)
    # ---------------------------------------------------------------------------

    rect ndiff 0.36 1.50 1.04 2.34
    rect ndiff 1.605 1.50 2.715 1.92
    rect ndiff 2.985 1.50 4.095 1.92
    rect pdiff 0.36 2.90 1.04 4.58
    rect pdiff 1.605 2.90 4.095 3.74

    rect poly 0.625 0.80 0.775 4.71
    rect poly 1.87  0.80 2.02  3.87
    rect poly 2.30  1.37 2.45  4.07
    rect poly 3.25  1.37 3.40  4.07
    rect poly 3.68  1.20 3.83  3.87

    # state and state_b tie-ups
    rect li 1.645 1.545 1.815 3.655
    rect li 1.645 2.07  2.675 2.24
    rect li 2.505 1.115 2.675 2.24
    rect li 3.885 1.545 4.055 3.655
    rect li 3.025 2.07  4.055 2.24
    rect li 3.025 0.715 3.195 2.24
    rect li 0.83  1.585 1.00  4.495
    rect li 0.40  2.895 0.57  6.235
    rect li 2.765 2.985 2.935 6.505

    foreach x {1.73 2.16 2.59 3.11 3.54 3.97} {
        column ndc $x 1.50 1.92
    }
    foreach x {0.485 0.915} {
        column ndc $x 1.50 2.34
        column pdc $x 2.90 4.58
    }
    foreach x {1.73 2.85 3.97} {
        column pdc $x 2.90 3.74
    }

    gate 0.70  0.80
    gate 1.945 0.80
    gate 3.755 1.20
    gate 2.375 4.07
    gate 3.325 4.07

    # state_b to the hold gate and the q inverter
    rect m1 0.555 0.685 3.255 0.915
    foreach x {0.70 1.945 3.11} { mcon $x 0.80 }

    # state to the hold gate
    rect m1 2.445 1.085 3.90 1.315
    foreach x {2.59 3.755} { mcon $x 1.20 }

    rect m1 0.34 1.55 3.69 1.87
    foreach x {0.485 2.16 3.54} { mcon $x 1.71 }
    via 1.50 1.71
    via 3.30 1.71

    # q leaves at the bottom edge on metal2
    rect m1 0.55 2.40 1.05 2.73
    mcon 0.915 2.565
    via 0.75 2.565
    rect m2 0.60 [expr {-$lift}] 0.90 2.73

    # ---------------------------------------------------------------------------
    # Bit select row (pfets below, nfets above)
    # ---------------------------------------------------------------------------

    rect pdiff 0.36 5.08 1.04 6.38
    rect pdiff 1.605 5.08 4.095 6.58
    rect ndiff 0.36 7.60 1.04 8.25
    rect ndiff 1.605 7.60 2.715 8.02
    rect ndiff 2.985 7.60 4.095 8.02

    rect poly 0.625 4.95 0.775 8.90
    rect poly 1.87  4.95 2.02  8.32
    rect poly 2.30  4.95 2.45  8.15
    rect poly 3.25  4.95 3.40  8.15
    rect poly 3.68  4.95 3.83  8.32

    # set and reset to the output latch
    rect li 1.645 3.985 1.815 7.975
    rect li 1.645 3.985 2.46  4.155
    rect li 3.885 3.985 4.055 7.975
    rect li 3.24  3.985 4.055 4.155
    rect li 1.645 7.275 2.675 7.445
    rect li 2.505 7.275 2.675 7.975
    rect li 3.025 7.275 4.055 7.445
    rect li 3.025 7.275 3.195 7.975
    rect li 0.83  5.225 1.00  8.26

    foreach x {1.73 2.85 3.97} {
        column pdc $x 5.08 6.58
    }
    foreach x {0.485 0.915} {
        column pdc $x 5.08 6.38
        column ndc $x 7.60 8.25
    }
    foreach x {1.73 2.16 2.59 3.11 3.54 3.97} {
        column ndc $x 7.60 8.02
    }

    rect m1 0.34 4.29 3.00 4.61
    foreach x {0.485 2.85} { mcon $x 4.45 }
    via 2.40 4.45

    # sae_b to the bit select gates, and up to the tail delay inverter
    gate 2.375 6.92
    gate 3.325 6.92
    rect m1 0.59 6.79 0.91 7.05
    rect m1 0.77 6.805 3.47 7.035
    foreach x {0.915 2.375 3.325} { mcon $x 6.92 }
    via 0.75 6.92

    rect m1 0.34 7.65 3.69 7.97
    foreach x {0.485 2.16 3.54} { mcon $x 7.81 }
    via 1.50 7.81
    via 3.30 7.81

    # sense and sense_b to the bit select inputs, mirrored
    gate 1.945 8.32
    gate 3.755 8.32
    rect li 1.78  8.15 2.265 8.49
    rect li 3.435 8.15 3.92  8.49

    # ---------------------------------------------------------------------------
    # Enable line
    # ---------------------------------------------------------------------------

    # SAE enters on metal1 and climbs to the isolation gates on two metal2
    # risers, one at each side edge, so that BL and BLB see the same SAE wiring.
    gate 0.70 8.90
    rect m1 0 8.74 $width 9.06
    mcon 0.70 8.90
    foreach x {0.33 4.47} {
        via $x 8.90
        rect m2 [expr {$x - 0.13}] 8.74 [expr {$x + 0.13}] [expr {16.56 + $raise}]
    }

    # sense and sense_b pass up through the delay inverter and the tail
    foreach x $drain {
        rect li [expr {$x - 0.085}] 8.235 [expr {$x + 0.085}] [expr {16.505 + $raise}]
    }

    # ---------------------------------------------------------------------------
    # Tail delay inverter (nfet below, pfet above)
    # ---------------------------------------------------------------------------

    # sae_b arrives on metal2 beside the left SAE riser
    rect m2 0.62 6.76 0.88 9.60
    rect m1 0.555 9.27 0.91 9.61
    via 0.75 9.44
    gate 0.70 9.44
    mcon 0.70 9.44

    rect ndiff 0.29 9.75 1.11 10.17
    rect nwell 0 10.51 2.08 11.37
    rect pdiff 0.29 10.69 1.11 11.11
    rect nsd   1.485 10.80 1.895 11.18
    rect poly 0.625 9.605 0.775 10.30
    rect poly 0.575 10.30 0.825 11.24

    column ndc 0.435 9.75 10.17
    column pdc 0.435 10.69 11.11
    column ndc 0.965 9.75 10.17
    column pdc 0.965 10.69 11.11
    rect li 0.88 9.795 1.05 11.77
    rect li 1.605 10.82 1.775 11.16
    square nsc 1.69 10.99 0.085

    rect m1 0.30 9.80 1.70 10.12
    mcon 0.435 9.96
    via 1.50 9.96

    # The supply and sae_late straps cross both drain columns, so that sense
    # and sense_b see the same metal.
    rect m1 0.30 10.74 3.69 11.11
    mcon 0.435 10.90
    mcon 1.69 10.99
    via 2.40 10.90

    # ---------------------------------------------------------------------------
    # Tail
    # ---------------------------------------------------------------------------

    shift $raise

    # sae_late to both tail fingers
    gate 1.615 8.90
    gate 2.955 8.90
    rect m1 0.80 8.74 3.69 9.06
    foreach x {0.965 1.615 2.955} { mcon $x 8.90 }

    # tap beside the tail
    rect psd 0.35 9.40 0.95 10.00
    rect li  0.565 9.535 0.735 9.865
    square psc 0.65 9.70 0.085
    mcon 0.65 9.70

    # The tail device is split into one finger under each latch half, so the
    # tail node joins each latch source column directly.
    foreach x $source {
        rect ndiff [expr {$x - 0.125}] 9.30 [expr {$x + 0.555}] 10.30
        rect poly  [expr {$x + 0.14}] 8.90 [expr {$x + 0.29}] 10.43
        column ndc [expr {$x + 0.43}] 9.30 10.30
        rect li [expr {$x - 0.085}] 9.295 [expr {$x + 0.085}] 12.815
    }
    foreach x $source {
        column ndc $x 9.30 10.30
    }

    rect m1 0.50 9.54 1.975 9.86
    mcon 0.65 9.70
    mcon 1.83 9.70
    via 1.50 9.70
    rect m1 3.025 9.54 3.43 9.86
    mcon 3.17 9.70
    via 3.30 9.70

    # tail strap, drawn across both drain columns
    rect m1 1.255 10.385 3.665 10.615
    foreach x $source { mcon $x 10.50 }

    # ---------------------------------------------------------------------------
    # Latch pairs and isolation
    # ---------------------------------------------------------------------------

    rect nwell 0 13.72 $width 16.68

    # well tap beside the pfet latch pair
    rect nsd 0.33 14.10 0.63 14.70
    rect li  0.395 14.235 0.565 14.565
    square nsc 0.48 14.40 0.085

    foreach span $island {
        lassign $span x0 x1
        rect ndiff $x0 10.80 $x1 12.80
        rect pdiff $x0 13.90 $x1 14.90
        rect pdiff $x0 15.50 $x1 16.50
    }
    foreach x $latch {
        rect poly [expr {$x - 0.25}] 10.67 [expr {$x + 0.25}] 13.75
        rect poly [expr {$x - 0.15}] 13.75 [expr {$x + 0.15}] 15.03
        rect poly [expr {$x - 0.075}] 15.37 [expr {$x + 0.075}] 16.78
    }

    # dummy gates at both ends of each latch pair
    rect poly 0.505 10.67 1.005 12.93
    rect poly 3.915 10.67 4.415 12.93
    rect poly 0.705 13.77 1.005 15.03
    rect poly 3.915 13.77 4.215 15.03

    foreach x $source {
        rect li [expr {$x - 0.085}] 15.495 [expr {$x + 0.085}] 17.185
    }
    foreach x [concat $source $drain] {
        column ndc $x 10.80 12.80
        column pdc $x 13.90 14.90
        column pdc $x 15.50 16.50
    }

    # Cross coupling. Both lines span the same x range and carry two
    # contacts each, so sense and sense_b see identical metal.
    rect li 1.705 12.93 1.875 13.27
    rect li 3.045 13.35 3.215 13.69
    rect m1 1.645 12.985 3.665 13.215
    rect m1 1.645 13.405 3.665 13.635
    square pc 1.79 13.10 0.085
    square pc 3.13 13.52 0.085
    mcon 1.79 13.10
    mcon 3.52 13.10
    mcon 3.13 13.52
    mcon 2.18 13.52

    # latch supply, drawn across both drain columns
    rect m1 0.335 14.24 3.665 14.56
    foreach x {0.48 1.40 2.74} { mcon $x 14.40 }
    via 2.40 14.40

    # isolation gates, fed from both SAE risers
    rect poly 0.195 16.63 4.605 16.78
    foreach x {0.33 4.47} {
        rect poly [expr {$x - 0.135}] 16.54 [expr {$x + 0.135}] 16.87
        rect li   [expr {$x - 0.085}] 16.535 [expr {$x + 0.085}] 16.875
        square pc $x 16.705 0.085
        rect m1   [expr {$x - 0.13}] 16.24 [expr {$x + 0.13}] 16.875
        mcon $x 16.705
        via $x 16.40
    }

    # Bitlines end here, at the isolation sources.
    rect m1 0.60 16.94 1.545 17.26
    rect m1 2.595 16.94 4.20 17.26
    foreach x $source { mcon $x 17.10 }
    foreach x {0.75 4.05} {
        via $x 17.10
        rect m2 [expr {$x - 0.15}] 16.94 [expr {$x + 0.15}] [expr {$top - $raise}]
    }

    # ---------------------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------------------

    shift 0
    set y0 [expr {$height - 0.40}]
    set y1 [expr {$height - 0.15}]
    pin bl  m2 0.60 $y0 0.90 $y1 1
    pin blb m2 3.90 $y0 4.20 $y1 2
    pin sae m1 4.40 [expr {8.74 + $lift}] 4.70 [expr {9.06 + $lift}] 3
    pin q   m2 0.60 0 0.90 0.30 4
    pin vdd m2 2.25 $y0 2.55 $y1 5
    pin vss m2 1.35 $y0 1.65 $y1 6
    pin vss m2 3.15 $y0 3.45 $y1 6

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_sense_amp.mag]
}

linetag_sense_amp::draw
