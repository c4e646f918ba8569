# ------------------------------------------------------------------------------
# linetag_rowgate.tcl    Domino row gate and wordline driver layout
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] linetag_shapes.tcl]

namespace eval linetag_rowgate {
    variable root         [file dirname [file dirname [file normalize [info script]]]]
    variable width        12.90
    variable height       1.875
    variable stripes      {den 4.10 vdd 7.545 vss 11.335 doneb 12.325}
    variable stripe_width {den 0.30 vdd 0.30 vss 0.30 doneb 0.30}
    variable pb_tracks    {0.30 0.78 1.26 1.74}
    variable pa_tracks    {2.22 2.70 3.18 3.66}
    variable landing      {pa 0.965 pb 0.965}
    variable wordline     {0.53 0.76}
    variable origin       0
    namespace import ::linetag_shapes::*
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Shapes of one device group, in x from the group's own diffusion edge
proc linetag_rowgate::at {layer x0 y0 x1 y1} {
    variable origin
    rect $layer [expr {$origin + $x0}] $y0 [expr {$origin + $x1}] $y1
}

proc linetag_rowgate::cuts_at {layer x0 y0 x1 y1} {
    variable origin
    cuts $layer [expr {$origin + $x0}] $y0 [expr {$origin + $x1}] $y1
}

# A row of mcon along x, centred, at the 0.36 um pitch that mcon spacing needs
proc linetag_rowgate::mcons_at {x0 y0 x1} {
    variable origin
    set count [expr {int(($x1 - $x0 - 0.17) / 0.36 + 1e-6) + 1}]
    set start [expr {round(100 * ($x0 + $x1 - 0.17 - ($count - 1) * 0.36)) / 200.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$origin + $start + 0.36 * $i}]
        rect mcon $x $y0 [expr {$x + 0.17}] [expr {$y0 + 0.17}]
    }
}

# A 0.26 um via1 with its metal1 landing, 0.03 um longer each side in x
proc linetag_rowgate::via1 {x y} {
    rect m1  [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc linetag_rowgate::draw {} {
    variable root
    variable width
    variable height
    variable stripes
    variable stripe_width
    variable pa_tracks
    variable pb_tracks
    variable landing
    variable wordline
    variable origin
    set top $height

    load linetag_rowgate
    box -5um -5um 20um 10um
    select area
    delete

    # ------------------------------------------------------------------
    # Series stack: M4 (den) at vss, M3 (pb), M2 (pa) at dyn
    # ------------------------------------------------------------------
    # The stack lies on its side, so that each gate reaches a contact at
    # the end of its row within the row pitch. At 1.26 um each, dyn falls
    # 70 ps after den at tt.
    set origin 0.76
    at ndiff  0.00 0.215 1.26 1.655

    at poly  -0.13 0.50  1.87 0.65
    at poly   1.60 0.41  1.87 0.74
    at poly  -0.61 0.86  1.39 1.01
    at poly  -0.61 0.77 -0.34 1.10
    at poly  -0.13 1.22  1.87 1.37
    at poly   1.60 1.13  1.87 1.46

    cuts_at ndc  0.06 0.275 1.20 0.445
    cuts_at ndc  0.06 1.425 1.20 1.595
    at pc     1.65 0.49  1.82 0.66
    at pc    -0.56 0.85 -0.39 1.02
    at pc     1.65 1.21  1.82 1.38

    at li     0.125 0.275 1.135 0.445
    at li     0.125 1.425 1.135 1.595
    at li     1.57  0.49  1.90  0.66
    at li    -0.56  0.77 -0.39  1.10
    at li     1.65  0.875 1.82  1.46

    mcons_at  0.06 0.275 1.20
    mcons_at  0.06 1.425 1.20
    at mcon   1.65 0.49  1.82 0.66
    at mcon  -0.56 0.875 -0.39 1.045
    at mcon   1.65 0.875 1.82 1.045

    at m1     0.125 0.00 1.135 0.475
    at m1     1.59  0.46 1.88  0.69

    # ------------------------------------------------------------------
    # Precharge M1 (den)
    # ------------------------------------------------------------------
    # 1.26 um restores dyn within the den low time.
    set origin 4.65
    at pdiff  0.00 0.935 1.26 1.655

    at poly  -0.455 1.22 1.39 1.37
    at poly  -0.455 1.13 -0.185 1.46

    cuts_at pdc  0.06 0.995 1.20 1.165
    cuts_at pdc  0.06 1.425 1.20 1.595
    at pc    -0.405 1.21 -0.235 1.38

    at li     0.125 0.995 1.49 1.165
    at li     0.125 1.425 1.135 1.595
    at li    -0.405 0.49 -0.235 1.46
    at li     1.32  0.645 1.49 1.165

    mcons_at  0.06 1.425 1.20
    at mcon  -0.405 0.49 -0.235 0.66

    # ------------------------------------------------------------------
    # Keeper M5 (wl)
    # ------------------------------------------------------------------
    # 0.42/0.50, so that it stays weak against the three-high stack
    set origin 6.38
    at pdiff  0.00 0.585 0.42 1.655

    at poly  -0.13 0.87  0.875 1.37

    at pdc    0.125 0.645 0.295 0.815
    at pdc    0.125 1.425 0.295 1.595
    at pc     0.655 1.035 0.825 1.205

    at li    -0.41  0.645 1.25  0.815
    at li     0.045 1.425 0.375 1.595
    at li     0.575 1.035 0.905 1.205

    at mcon   0.125 1.425 0.295 1.595
    at mcon   0.655 1.035 0.825 1.205
    at m1     0.595 1.005 0.885 1.235

    # ------------------------------------------------------------------
    # Wordline driver: M6 (hvt) and M7, two fingers each
    # ------------------------------------------------------------------
    # Both share the two gates and the wl row between them, which crosses
    # the gap to the nmos in local interconnect. M6 has 3.00 um in all for
    # 32 access gates and about 22 fF of wire. M7 has 1.50 um because the
    # reset edge has slack.
    set origin 7.96
    rect nwell 4.30 0 [expr {$origin + 1.68}] $top

    at nsd   -0.56 0.365 -0.27 1.515
    cuts_at nsc -0.50 0.425 -0.33 1.455
    at li    -0.50 0.425 -0.33 1.455
    at mcon  -0.50 0.465 -0.33 0.635

    at pdiff   0.00 0.365 1.50 1.515
    at pfethvt 0.00 0.65  1.50 0.80
    at pfethvt 0.00 1.08  1.50 1.23
    foreach y {0.425 0.855 1.285} {
        cuts_at pdc 0.06 $y 1.44 [expr {$y + 0.17}]
    }
    at li     -0.50 0.425 1.425 0.595
    at li     -0.50 1.285 1.425 1.455
    at li      0.075 0.855 2.92 1.025
    mcons_at   0.06 0.855 1.44

    at poly   -0.13 0.65  3.09 0.80
    at poly   -0.13 1.08  3.09 1.23
    at poly    1.78 0.65  1.93 1.23
    at poly    1.72 1.115 1.99 1.445
    at pc      1.77 1.195 1.94 1.365
    at li      1.69 1.195 2.02 1.595
    at mcon    1.77 1.425 1.94 1.595

    set origin 10.17
    at ndiff   0.00 0.365 0.75 1.515
    foreach y {0.425 0.855 1.285} {
        cuts_at ndc 0.06 $y 0.69 [expr {$y + 0.17}]
    }
    at li      0.04 0.425 1.25 0.595
    at li      0.04 1.285 1.25 1.455
    mcons_at   0.06 0.855 0.69

    # The vss contact sits 0.10 um above the edge, to keep mcon spacing
    # to the mirrored row below.
    at psd     1.02 0.365 1.31 1.515
    cuts_at psc 1.08 0.425 1.25 1.455
    at li      1.08 0.085 1.25 1.60
    at li      1.08 1.43  1.81 1.60
    at mcon    1.08 0.10  1.25 0.27

    # ------------------------------------------------------------------
    # Done pull-down M8 (wl), upright
    # ------------------------------------------------------------------
    # 0.84 um is stronger than the done precharge, so doneb rises only
    # once wl is low.
    set origin 11.75
    at ndiff   0.00  0.80 0.72  1.64
    at poly    0.285 0.39 0.435 1.77
    at poly    0.195 0.39 0.525 0.66
    cuts_at ndc 0.06 0.86 0.23 1.58
    cuts_at ndc 0.49 0.86 0.66 1.58
    at pc      0.275 0.44 0.445 0.61

    at li      0.06  0.885 0.23 1.60
    at li      0.49  0.885 0.66 1.555
    at li      0.275 0.36  0.445 0.69
    at mcon    0.275 0.44  0.445 0.61
    at mcon    0.49  1.30  0.66 1.47
    at m1      0.215 0.41  0.505 0.76

    # ------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------
    # The vss rail starts at x = 0 so that the bounding box starts at the
    # origin. Flipped rows are placed by their bounding box (upsidedown and
    # move to), and would shift in x otherwise.
    lassign $wordline low high
    rect m1 0.00  0.00  [expr {$width - 0.30}] 0.23
    rect m1 0.885 1.395 9.96 1.625
    rect m1 2.35  0.46  4.475 0.69
    rect m1 6.975 0.825 11.80 1.055
    rect m1 11.55 $low  11.80 1.055
    rect m1 11.55 $low  $width $high

    # pa and pb bars under the predecode tracks
    foreach {name tracks} [list pa $pa_tracks pb $pb_tracks] {
        set y [dict get $landing $name]
        rect m1 [expr {[lindex $tracks 0] - 0.16}] [expr {$y - 0.13}] \
                [expr {[lindex $tracks end] + 0.16}] [expr {$y + 0.13}]
    }

    # ------------------------------------------------------------------
    # Metal2 stripes and their vias
    # ------------------------------------------------------------------
    dict for {name x} $stripes {
        set half [expr {[dict get $stripe_width $name] / 2.0}]
        rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $top
    }
    via1 [dict get $stripes den]   0.56
    via1 [dict get $stripes vdd]   0.55
    via1 [dict get $stripes vss]   0.17
    via1 [dict get $stripes doneb] 1.385

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    set index 1
    foreach {name x} [list pa [lindex $pa_tracks 0] pb [lindex $pb_tracks 0]] {
        set y [dict get $landing $name]
        pin $name m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $index
        incr index
    }
    foreach name {den wl doneb vdd vss} {
        if {$name eq "wl"} {
            pin wl m1 [expr {$width - 0.30}] $low $width $high $index
        } else {
            set x [dict get $stripes $name]
            pin $name m2 [expr {$x - 0.15}] 1.50 [expr {$x + 0.15}] 1.80 $index
        }
        incr index
    }

    select clear
    file mkdir [file join $root build layout]
    save [file join $root build layout linetag_rowgate.mag]
}

linetag_rowgate::draw
