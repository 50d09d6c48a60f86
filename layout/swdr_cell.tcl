namespace eval swdr_cell {
    variable width 5.52
    variable height 2.52
    variable tracks {rbl 0.46 vss 1.61 wz 2.76 vss 3.91 rblb 5.06}
    variable lines {rwl 0.315 wwl 0.945 vdd 1.575 ws 2.205}  ;# metal 3 centres
}

# HELPERS
proc swdr_cell::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc swdr_cell::cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Orientation 90 turns the gate horizontal, so that W runs along x.
proc swdr_cell::device {parent name model w l orient x y} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
    load $parent
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent ${x}um ${y}um
}

# The poly head and the local interconnect each take their wider overlap along the axis given.
proc swdr_cell::poly_contact {x y poly_axis li_axis} {
    cut pc $x $y 0.17
    if {$poly_axis eq "x"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
    if {$li_axis eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

proc swdr_cell::mcon {x y {axis y}} {
    cut mcon $x $y 0.17
    if {$axis eq "y"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Magic draws via 1 as a 0.26 um square and via 2 as a 0.28 um square around the cut.
proc swdr_cell::via1 {x y} {
    cut via1 $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc swdr_cell::via2 {x y} {
    cut via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Called inside draw_swdr_cell, port and property were lost, so both run at global level.
proc swdr_cell::pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    uplevel #0 [list port make $index]
}

proc swdr_cell::hints {layer rects} {
    set values {}
    foreach value $rects {
        lappend values [expr {round($value * 200)}]  ;# internal units of 5 nm
    }
    uplevel #0 [list property MASKHINTS_$layer $values]
}

# CELL
proc draw_swdr_cell {} {
    namespace eval swdr_cell {

        # DEVICES
        # Drawn into a cell of their own and flattened, so that shared diffusion merges.
        cellname create swdr_cell_devices
        load swdr_cell_devices
        set parent swdr_cell_devices
        set nfet sky130_fd_pr__nfet_01v8
        set pfet sky130_fd_pr__pfet_01v8
        device $parent swdr_cell_mn5 $nfet 0.42 0.5  90 0.41  0.675
        device $parent swdr_cell_mn1 $nfet 1.5  0.15 90 0.95  1.85
        device $parent swdr_cell_mp2 $pfet 0.42 0.15 90 2.505 1.335
        device $parent swdr_cell_mp1 $pfet 0.42 0.3  90 2.505 1.85
        device $parent swdr_cell_mn6 $nfet 0.42 0.5  90 3.52  0.72
        device $parent swdr_cell_mn2 $nfet 0.42 0.15 90 3.52  1.335
        device $parent swdr_cell_mn3 $nfet 0.64 0.15 90 3.63  1.85
        device $parent swdr_cell_mn4 $nfet 1.26 0.15 0  4.865 0.985
        flatten swdr_cell
        load swdr_cell

        # WELL AND TAPS
        # One well strip replaces the wider wells that the generator draws around each pull-up.
        box values 0 0 ${width}um ${height}um
        erase nwell
        rect nwell 2.085 0 2.925 $height
        rect nsd 2.295 0.18 2.715 0.48
        cut nsc 2.505 0.33 0.17
        rect li 2.295 0.245 2.715 0.415
        # The latch-up reach of a substrate tap stops at the well strip, so each side has its own.
        rect psd 0.995 0.15 1.405 0.44
        cut psc 1.2 0.295 0.17
        rect li 1.035 0.21 1.72 0.38
        rect psd 4.38 2.21 5.08 $height
        cut psc 4.73 2.34 0.17
        rect li 4.565 2.255 4.895 2.425

        # POLY
        rect poly 0.75 0.62 3.18 0.77       ;# read wordline, both access gates
        rect poly 1.83 1.775 2.165 1.925    ;# inverter A gate
        rect poly 2.845 1.26 3.18 1.41      ;# inverter B gate
        poly_contact 1.975 0.695 x y
        poly_contact 1.975 1.755 x y
        rect poly 2.14 1.62 2.165 1.89
        poly_contact 3.035 1.355 x y
        poly_contact 4.225 1.85 x y
        rect poly 4.79 1.74 4.94 1.80
        poly_contact 4.865 1.89 x x

        # LOCAL INTERCONNECT
        # Node A
        rect li 0.40 1.885 0.57 2.155
        rect li 1.30 2.09 2.295 2.26
        rect li 2.275 2.06 3.12 2.26
        rect li 2.95 1.27 3.12 2.23
        # Node B
        rect li 1.89 1.03 2.295 1.2
        rect li 1.89 1.03 2.06 1.84
        rect li 2.275 0.85 2.735 1.2
        rect li 2.735 0.85 3.29 1.02
        rect li 3.29 0.85 3.75 1.2
        rect li 3.75 1.03 4.72 1.2
        # Read bitline B
        rect li 3.75 0.24 3.97 0.41

        # METAL 1
        mcon 0.46 0.28
        mcon 0.485 1.07
        mcon 0.485 1.97 x
        rect m1 0.37 0.925 0.6 2.085
        mcon 1.61 0.295
        mcon 1.61 1.63
        mcon 1.975 0.695
        mcon 2.40 0.33
        mcon 2.395 1.555
        rect m1 2.33 0.2 2.47 1.6
        mcon 5.085 0.95
        rect m1 2.63 0.88 5.20 1.02
        mcon 3.885 0.325
        rect m1 3.77 0.255 4.41 0.395
        mcon 3.58 2.07
        rect m1 3.465 2.0 3.695 $height
        rect m1 3.465 2.2 4.04 $height
        mcon 4.225 1.85
        mcon 4.865 1.89
        mcon 4.73 2.34
        rect m1 4.60 1.45 4.82 2.035
        rect m1 0 2.26 $width $height

        # VIAS
        via1 0.46 0.28
        via1 1.61 0.30
        via1 1.61 1.63
        via1 1.61 2.36
        via1 3.91 2.36
        via1 2.01 0.70
        via2 2.02 0.315
        rect m2 1.88 0.315 2.14 0.70
        via1 2.39 1.575
        via2 2.38 1.575
        via1 2.76 0.95
        via1 4.28 0.325
        rect m2 4.15 0.195 4.96 0.455
        via1 4.32 1.88
        via2 4.32 2.205
        via1 4.69 1.33
        via2 4.68 0.945
        rect m2 4.54 0.945 4.82 1.33

        # READ BITLINE BALANCE
        # MN6 reaches its track through a jog that MN5, under its own track, does not need. The jog
        # is repeated on MN5's drain and a plate is added beside the rbl track, its height set on the
        # extracted column, so that the sense amplifier sees equal wiring on rbl and rblb.
        rect m1 0.59 0.255 1.34 0.395
        via1 1.21 0.325
        rect m2 0.56 0.195 1.34 0.455
        rect m2 0.56 1.39 1.145 1.53

        # WZ BALANCE
        # N4's WZ side lies under the rblb track, so a WZ edge alone would couple into rblb. An island
        # of WZ beside the rbl track, fed under the vss track and the vdd strap, gives rbl the same
        # coupling and keeps a WZ edge common mode at the sense amplifier.
        via1 2.80 1.95
        rect m1 1.88 1.88 2.93 2.02
        rect m1 1.88 1.0 2.02 2.02
        rect m1 0.92 1.0 2.02 1.14
        via1 1.05 1.07
        rect m2 0.92 0.93 1.18 1.25

        # TRACKS AND LINES
        foreach {net x} $tracks {
            rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
        }
        foreach {net y} $lines {
            rect m3 0 [expr {$y - 0.165}] $width [expr {$y + 0.165}]
        }

        # IMPLANTS
        # Implants run to the cell edge wherever the neighbour's, side by side or mirrored, would
        # come closer than their 0.38 um spacing, so that the two merge.
        hints NSDM {
            0.075 0 0.745 0.2   2.17 0 3.855 0.2   0.075 2.3 1.825 2.52   3.185 2.3 4.075 2.52
            0 0 0.1 2.52   5.3 0.23 5.52 1.74
        }
        hints PSDM {0.87 0 1.53 0.2   2.17 2.3 2.84 2.52}

        # PORTS
        pin rbl m2 0.36 0 0.56 $height 1
        pin rblb m2 4.96 0 5.16 $height 2
        pin wz m2 2.66 0 2.86 $height 3
        pin rwl m3 0 0.15 $width 0.48 4
        pin wwl m3 0 0.78 $width 1.11 5
        pin ws m3 0 2.04 $width 2.37 6
        pin vdd m3 0 1.41 $width 1.74 7
        pin vss m1 0 2.26 $width $height 8
    }
}
