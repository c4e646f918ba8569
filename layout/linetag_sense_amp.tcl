# ------------------------------------------------------------------------------
# linetag_sense_amp.tcl    Latch sense amplifier layout
# ------------------------------------------------------------------------------

namespace eval linetag_sense_amp {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable width  4.80
    variable height 27.85
    variable sae    {0.70 1.02}
    variable offset 0

    # Block      Bottom (um)
    variable bases {
        control  0.00
        output   8.25
        detector 14.25
        latch    19.29
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc linetag_sense_amp::rect {layer x0 y0 x1 y1} {
    variable offset
    box values [format %.3fum $x0] [format %.3fum [expr {$y0 + $offset}]] \
        [format %.3fum $x1] [format %.3fum [expr {$y1 + $offset}]]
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

# Vertical local interconnect line
proc linetag_sense_amp::stub {x y0 y1} {
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# Gate poly of length l centred on x
proc linetag_sense_amp::poly {x l y0 y1} {
    set half [expr {$l / 2.0}]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Poly contact with its poly and local interconnect pads, taller than wide.
proc linetag_sense_amp::gate {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square pc $x $y 0.085
}

proc linetag_sense_amp::mcon {x y} {
    square mcon $x $y 0.085
}

proc linetag_sense_amp::via {x y} {
    square via1 $x $y 0.13
}

# Metal1 strap, tall enough for a via where it carries one
proc linetag_sense_amp::strap {y x0 x1 {half 0.115}} {
    rect m1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Rows drawn after this call sit on the bottom of the named block.
proc linetag_sense_amp::block {name} {
    variable bases
    variable offset
    set offset [dict get $bases $name]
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
    variable sae
    variable bases
    variable offset

    load linetag_sense_amp
    box values -5um -5um 10um 35um
    select area
    delete
    set offset 0

    # The latch halves repeat at a pitch of 1.34 um (source, gate, drain),
    # placed so that the drains, sense at 1.73 and sense_b at 3.07, lie
    # mirrored about the column centre. The isolation pair and the split
    # detectors below are mirror images about the same line.
    set source {0.95 2.29}
    set latch  {1.34 2.68}
    set drain  {1.73 3.07}
    set island {{0.805 1.875} {2.145 3.215}}

    # ---------------------------------------------------------------------------
    # Supply tracks
    # ---------------------------------------------------------------------------

    foreach x {1.50 2.40 3.30} {
        rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    }

    # ---------------------------------------------------------------------------
    # Isolation and enable gates (pfets below, nfets above)
    # ---------------------------------------------------------------------------

    block control
    rect nwell 0 0 $width 4.52

    # well tap along the bottom edge
    rect nsd 0.35 0.20 4.45 0.50
    rect li  0.30 0.20 4.50 0.50
    strap 0.35 0.30 4.50 0.16
    foreach x {0.60 1.10 1.60 2.40 3.20 3.70 4.20} {
        square nsc $x 0.35 0.085
        mcon $x 0.35
    }
    via 2.40 0.35

    # Gate columns, left to right: enable and sae of the NOR, iso_b of the
    # iso inverter, then iso and sae of the NAND and enable_b of the enable
    # inverter. Where two widths share a diffusion, the step sits 0.345 um
    # from the wider gate, which keeps that gate's 0.25 um of diffusion
    # (poly.7) and the enclosure of the contact beside it.
    rect pdiff 0.305 3.41 1.25  4.25
    rect pdiff 1.25  2.25 2.08  4.25
    rect pdiff 2.35  2.25 3.055 4.25
    rect pdiff 3.055 3.83 3.365 4.25
    rect pdiff 3.365 1.25 4.195 4.25
    rect ndiff 0.305 4.95 1.44  6.45
    rect ndiff 1.44  4.95 2.08  5.95
    rect ndiff 2.35  4.95 3.365 5.79
    rect ndiff 3.365 4.95 4.195 6.25

    poly 0.665 0.15 3.28  6.965
    poly 1.095 0.15 0.695 6.58
    poly 1.595 0.15 2.12  6.08
    poly 2.71  0.15 2.12  7.425
    poly 3.21  0.15 0.695 5.92
    poly 3.71  0.15 1.12  6.38

    column pdc 0.45  3.41 4.25
    column pdc 1.38  2.25 4.25
    column pdc 1.935 2.25 4.25
    column pdc 2.495 2.25 4.25
    column pdc 2.925 2.25 4.25
    column pdc 3.495 1.25 4.25
    column pdc 4.05  1.25 4.25
    column ndc 0.45  4.95 6.45
    column ndc 0.88  4.95 6.45
    column ndc 1.31  4.95 6.45
    column ndc 1.935 4.95 5.95
    column ndc 2.495 4.95 5.79
    column ndc 3.495 4.95 6.25
    column ndc 4.05  4.95 6.25

    # supplies
    strap 2.80 1.235 3.64 0.16
    foreach x {1.38 2.495 3.495} { mcon $x 2.80 }
    via 2.40 2.80
    strap 5.37 0.305 3.64 0.16
    foreach x {0.45 1.31 3.495} { mcon $x 5.37 }
    via 1.50 5.37
    via 3.30 5.37

    # sae along the bottom, across the whole cell
    rect m1 0 [lindex $sae 0] $width [lindex $sae 1]
    foreach x {1.095 3.21} {
        gate $x 0.86
        mcon $x 0.86
    }

    # iso_b and enable_b between the rows
    stub 0.45  4.165 4.685
    stub 0.88  4.515 5.035
    stub 2.925 4.165 4.685
    stub 2.495 4.515 5.035
    gate 1.595 4.60
    gate 3.71  4.60
    strap 4.60 0.305 1.74
    strap 4.60 2.35  3.855
    foreach x {0.45 0.88 1.595 2.495 2.925 3.71} { mcon $x 4.60 }

    # enable to the NOR and up the riser at 4.05
    stub 4.05 4.00 6.885
    gate 0.665 6.80
    strap 6.80 0.52 4.21 0.16
    foreach x {0.665 4.05} { mcon $x 6.80 }
    via 4.05 6.80

    # iso to the NAND and to both risers
    stub 1.935 4.165 7.345
    gate 2.71 7.26
    strap 7.26 0.20 4.60 0.16
    foreach x {1.935 2.71} { mcon $x 7.26 }
    foreach x {0.33 4.47} { via $x 7.26 }

    # substrate tap shared with the output latch
    rect psd 0.35 7.66 4.45 7.96
    rect li  0.30 7.66 4.50 7.96
    strap 7.81 0.30 4.50 0.16
    foreach x {0.60 1.10 2.00 2.80 3.70 4.20} {
        square psc $x 7.81 0.085
        mcon $x 7.81
    }
    via 1.50 7.81
    via 3.30 7.81

    # ---------------------------------------------------------------------------
    # Output NAND latch (nfets below, pfets above)
    # ---------------------------------------------------------------------------

    block output

    # Gate columns: set_b, qb, q, reset_b. set_b and reset_b drop straight
    # from the detectors onto their gates.
    rect ndiff 1.155 0.00 2.36  2.00
    rect ndiff 2.36  1.00 3.645 2.00
    rect pdiff 1.155 3.12 1.86  5.12
    rect pdiff 1.86  3.12 3.645 4.12

    poly 1.515 0.15 -0.13 5.635
    poly 2.015 0.15 -0.13 4.25
    poly 2.515 0.15 0.87  4.25
    poly 3.285 0.15 0.87  5.635

    column ndc 1.30 0.00 2.00
    column ndc 2.23 0.00 2.00
    column ndc 3.50 1.00 2.00
    column pdc 1.30 3.12 5.12
    column pdc 1.73 3.12 5.12
    column pdc 2.23 3.12 4.12
    column pdc 3.07 3.12 4.12
    column pdc 3.50 3.12 4.12

    # vss down to the tap, vdd across the pfets
    stub 2.23 -0.59 0.00
    strap 3.62 1.155 3.645 0.16
    foreach x {1.30 2.23 3.50} { mcon $x 3.62 }
    via 2.40 3.62

    # q to its hold gate and down to the bottom edge on metal2
    stub 1.30 1.90 2.855
    stub 1.73 2.685 3.20
    gate 2.515 2.77
    strap 2.77 0.62 2.66 0.16
    foreach x {1.30 1.73 2.515} { mcon $x 2.77 }
    via 0.75 2.77
    rect m2 0.60 [expr {-[dict get $bases output]}] 0.90 2.93

    # qb to its hold gate
    stub 3.07 2.265 3.20
    stub 3.50 1.90 2.435
    gate 2.015 2.35
    strap 2.35 1.87 3.645
    foreach x {2.015 3.07 3.50} { mcon $x 2.35 }

    # set_b and reset_b inputs
    gate 1.515 5.47
    gate 3.285 5.47

    # well tap between the output latch and the detectors
    rect nwell 0 2.60 $width 6.80
    rect nsd 2.195 4.95 2.605 5.36
    rect li  2.315 4.99 2.485 5.32
    square nsc 2.40 5.155 0.085
    rect m1 2.27 4.99 2.53 5.32
    mcon 2.40 5.155
    via 2.40 5.155

    # ---------------------------------------------------------------------------
    # Split detectors, mirror images (pfets below, nfets above)
    # ---------------------------------------------------------------------------

    block detector

    # Left, set: sense_b | enable | set_mid | sense | set_b.
    # Right, reset: reset_b | sense_b | reset_mid | enable | sense.
    rect pdiff 0.94 0.00 2.09 0.42
    rect pdiff 2.71 0.00 3.86 0.42
    rect ndiff 0.94 1.40 2.09 2.40
    rect ndiff 2.71 1.40 3.86 2.40

    foreach x {1.30 3.50} { poly $x 0.15 -0.13 2.53 }
    foreach x $drain { poly $x 0.15 -0.13 2.75 }

    foreach x {1.085 1.515 1.945 2.855 3.285 3.715} {
        column pdc $x 0.00 0.42
    }
    foreach x {1.085 1.945 2.855 3.715} {
        column ndc $x 1.40 2.40
    }

    # vdd across the pfets
    strap 0.21 0.94 3.86 0.16
    foreach x {1.085 1.945 2.855 3.715} { mcon $x 0.21 }
    via 2.40 0.21

    # set_b and reset_b, down to the output latch
    stub 1.515 -0.53 0.715
    stub 3.285 -0.53 0.715
    stub 1.945 0.545 1.44
    stub 2.855 0.545 1.44
    rect li 1.43 0.545 2.03 0.715
    rect li 2.77 0.545 3.37 0.715

    # Enable reaches the detectors from the riser at 4.05. A dead riser at
    # 0.75 mirrors it, so that its end couples into BL as the live one does
    # into BLB.
    gate 1.30 1.05
    gate 3.50 1.05
    strap 1.05 0.59 4.21 0.16
    foreach x {1.30 3.50} { mcon $x 1.05 }
    foreach x {0.75 4.05} { via $x 1.05 }
    rect m2 0.62 0.89 0.88 [expr {[dict get $bases latch] - $offset + 3.51}]

    # ---------------------------------------------------------------------------
    # Channel between detectors and latch
    # ---------------------------------------------------------------------------

    # sense and sense_b land on their detector gates
    foreach x $drain { gate $x 2.75 }

    # Each sense node reaches the far detector's source on its own strap.
    # The two straps are mirror images of each other.
    stub 1.085 2.34 3.205
    stub 3.715 2.34 3.575
    strap 3.12 0.94  3.215
    strap 3.49 1.585 3.86
    foreach x {1.085 3.07} { mcon $x 3.12 }
    foreach x {1.73 3.715} { mcon $x 3.49 }

    # The substrate tap rail stands 0.525 um clear of the upper strap. The
    # rail couples only into that strap, and at this spacing it balances the
    # extracted wiring of sense and sense_b against the cross straps above.
    rect psd 0.30 4.14 4.50 4.44
    strap 4.29 0.30 4.50 0.16
    foreach x {0.535 1.15 2.40 3.65 4.265} {
        square psc $x 4.29 0.085
        rect li [expr {$x - 0.165}] 4.205 [expr {$x + 0.165}] 4.375
        mcon $x 4.29
    }
    via 1.50 4.29
    via 3.30 4.29

    # tail strap
    foreach x $source { stub $x 4.655 5.25 }
    stub 3.835 4.655 5.25
    stub 4.265 4.29 5.25
    strap 4.74 0.805 3.98
    foreach x [concat $source 3.835] { mcon $x 4.74 }

    # sense and sense_b run the whole height of the latch
    foreach x $drain { stub $x 2.585 12.05 }

    # ---------------------------------------------------------------------------
    # Latch pairs and tail
    # ---------------------------------------------------------------------------

    block latch

    rect nwell 0 3.60 $width 8.14

    # The two halves of each pair are identical and face the same way.
    foreach span $island {
        lassign $span x0 x1
        rect ndiff $x0 0.00 $x1 3.00
        rect pdiff $x0 4.06 $x1 6.06
    }
    foreach x $latch { poly $x 0.30 -0.13 6.19 }
    foreach x [concat $source $drain] {
        column ndc $x 0.00 3.00
    }
    foreach x [concat $source $drain] {
        column pdc $x 4.06 6.06
    }

    # dummy gates at both ends of both pairs
    rect poly 0.43 -0.13 0.73 6.19
    rect poly 3.29 -0.13 3.59 6.19

    # The tail is one device beside the nfet pair, so that sense and sense_b
    # pass straight down to the detectors.
    rect ndiff 3.69 0.00 4.41 3.00
    poly 4.05 0.15 -0.13 3.515
    column ndc 3.835 0.00 3.00
    column ndc 4.265 0.00 3.00

    # enable to the tail gate, at the top of the riser
    gate 4.05 3.35
    rect m1 3.89 3.19 4.21 3.51
    rect m1 0.59 3.19 0.91 3.51
    mcon 4.05 3.35
    foreach x {0.75 4.05} { via $x 3.35 }
    rect m2 3.92 [expr {[dict get $bases control] + 6.64 - $offset}] 4.18 3.51

    # Cross coupling. Both lines span the same x range and carry two
    # contacts each, so sense and sense_b see the same metal.
    gate 2.68 3.35
    gate 1.34 3.72
    strap 3.35 1.195 3.215
    strap 3.72 1.195 3.215
    foreach x {1.73 2.68} { mcon $x 3.35 }
    foreach x {1.34 3.07} { mcon $x 3.72 }

    # Latch supply, drawn across both drain columns. The stub at 3.85 mirrors
    # the left source column, so that BLB sees the same supply below it as BL.
    stub 3.85 4.045 6.075
    strap 5.06 0.805 3.995 0.16
    foreach x [concat $source 3.85] { mcon $x 5.06 }
    via 2.40 5.06

    # ---------------------------------------------------------------------------
    # Isolation pair, mirror images
    # ---------------------------------------------------------------------------

    set bl_source {0.95 3.85}
    set iso_gate  {1.34 3.46}
    rect pdiff 0.805 6.66 1.875 7.66
    rect pdiff 2.925 6.66 3.995 7.66
    foreach x $iso_gate { poly $x 0.15 6.53 7.94 }
    foreach x [concat $bl_source $drain] {
        column pdc $x 6.66 7.66
    }

    # well tap between the pair
    rect nsd 2.195 6.955 2.605 7.365
    rect li  2.315 6.995 2.485 7.325
    square nsc 2.40 7.16 0.085
    rect m1 2.27 6.995 2.53 7.325
    mcon 2.40 7.16
    via 2.40 7.16

    # iso gate strip, fed from the risers at both side edges
    rect poly 0.195 7.79 4.605 7.94
    foreach x {0.33 4.47} {
        gate $x 7.865
        rect m1 [expr {$x - 0.13}] 7.40 [expr {$x + 0.13}] 8.03
        mcon $x 7.865
        via $x 7.56
        rect m2 [expr {$x - 0.13}] [expr {7.10 - $offset}] [expr {$x + 0.13}] 7.72
    }

    # Bitlines end here, at the isolation sources.
    foreach x $bl_source { stub $x 7.54 8.345 }
    rect m1 0.60 8.10 1.10 8.42
    rect m1 3.70 8.10 4.20 8.42
    foreach x $bl_source { mcon $x 8.26 }
    foreach x {0.75 4.05} {
        via $x 8.26
        rect m2 [expr {$x - 0.15}] 8.10 [expr {$x + 0.15}] [expr {$height - $offset}]
    }

    # ---------------------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------------------

    set offset 0
    set y0 [expr {$height - 0.30}]
    set y1 $height
    pin bl  m2 0.60 $y0 0.90 $y1 1
    pin blb m2 3.90 $y0 4.20 $y1 2
    pin sae m1 4.40 [lindex $sae 0] 4.70 [lindex $sae 1] 3
    pin q   m2 0.60 0 0.90 0.30 4
    pin vdd m2 2.25 $y0 2.55 $y1 5
    pin vss m2 1.35 $y0 1.65 $y1 6
    pin vss m2 3.15 $y0 3.45 $y1 6

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_sense_amp.mag]
}

linetag_sense_amp::draw
