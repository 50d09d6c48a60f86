source [file join [file dirname [file normalize [info script]]] periphery.tcl]

proc draw_sense_amp {} {
    periphery::begin sense_amp
    set width $periphery::width
    set height 16.05

    # OUTPUT STAGE
    # Inverters make set and reset from outa and outb, and two NOR gates hold q.
    # Gate columns: outa 0.74, q 1.75, set 2.19, reset 3.33, qb 3.77, outb 4.78.
    periphery::tap_rail p 0.52
    periphery::rect nwell 0 2.39 $width 7.23
    periphery::tap_rail n 4.435

    periphery::device nfet_01v8 0.74 1.21 w 0.42 l 0.15 viadrn 0 ;# M21
    periphery::device nfet_01v8 1.75 1.21 w 0.42 l 0.15 viadrn 0 ;# M19
    periphery::device nfet_01v8 2.19 1.21 w 0.42 l 0.15 viasrc 0 ;# M18
    periphery::device nfet_01v8 3.33 1.21 w 0.42 l 0.15 viadrn 0 ;# M14
    periphery::device nfet_01v8 3.77 1.21 w 0.42 l 0.15 viasrc 0 ;# M15
    periphery::device nfet_01v8 4.78 1.21 w 0.42 l 0.15 viasrc 0 ;# M23
    periphery::device pfet_01v8 0.74 3.12 w 0.84 l 0.15 viadrn 0 ;# M20
    periphery::device pfet_01v8 1.75 3.33 w 1.26 l 0.15 viasrc 0 ;# M17
    periphery::device pfet_01v8 2.19 3.33 w 1.26 l 0.15 viadrn 0 viasrc 0 ;# M16
    periphery::device pfet_01v8 3.33 3.33 w 1.26 l 0.15 viadrn 0 viasrc 0 ;# M12
    periphery::device pfet_01v8 3.77 3.33 w 1.26 l 0.15 viadrn 0 ;# M13
    periphery::device pfet_01v8 4.78 3.12 w 0.84 l 0.15 viasrc 0 ;# M22
    foreach x {0.74 1.75 2.19 3.33 3.77 4.78} {
        periphery::rect poly [expr {$x - 0.075}] 1.42 [expr {$x + 0.075}] 2.70
    }
    foreach x {0.52 1.53 2.41} {
        periphery::pair li [expr {$x - 0.085}] 0.52 [expr {$x + 0.085}] 1.00
    }
    periphery::pair li 0.435 3.50 0.605 4.435
    periphery::pair li 2.325 3.90 2.495 4.435

    # Gate contacts in three rows, so that pads on neighbouring columns keep the poly spacing
    set row1 1.695
    set row2 2.035
    set row3 2.375
    periphery::poly_contact 0.74 $row1
    periphery::poly_contact 4.78 $row1
    periphery::poly_contact 1.75 $row1
    periphery::poly_contact 3.77 $row2
    periphery::poly_contact 2.19 $row3
    periphery::poly_contact 3.28 $row3

    # outa and outb
    periphery::pair li 0.255 [expr {$row1 - 0.085}] 0.74 [expr {$row1 + 0.085}]
    periphery::li_m1 0.34 $row1
    periphery::li_m1 5.18 $row1
    periphery::m1_m2 0.34 $row1
    periphery::m1_m2 5.18 $row1

    # set and reset
    periphery::pair met1 0.845 1.00 1.075 3.54
    periphery::rect li 0.875 [expr {$row3 - 0.085}] 2.355 [expr {$row3 + 0.085}]
    periphery::rect li 3.165 [expr {$row3 - 0.085}] 4.645 [expr {$row3 + 0.085}]
    periphery::li_m1 0.96 $row3
    periphery::li_m1 4.56 $row3

    # qb
    periphery::rect met1 1.855 1.00 2.085 2.715
    periphery::rect met1 1.415 2.485 2.085 2.715
    periphery::rect met1 1.415 2.485 1.645 3.96
    periphery::rect li 1.885 [expr {$row2 - 0.085}] 3.935 [expr {$row2 + 0.085}]
    periphery::li_m1 1.97 $row2

    # q
    periphery::rect met1 3.435 1.00 3.665 2.715
    periphery::rect met1 3.435 2.485 4.105 2.715
    periphery::rect met1 3.875 2.485 4.105 3.96
    periphery::rect li 1.585 [expr {$row1 - 0.085}] 3.635 [expr {$row1 + 0.085}]
    periphery::li_m1 3.55 $row1
    periphery::m1_m2 3.55 1.20
    periphery::rect met2 3.45 0 3.65 1.20

    # LATCH
    # M3 and M5 share the gate column at 1.95, M4 and M6 the one at 3.57.
    periphery::device pfet_01v8 1.95 5.92 w 2 l 0.15 viasrc 0 ;# M5
    periphery::device pfet_01v8 3.57 5.92 w 2 l 0.15 viadrn 0 ;# M6
    periphery::device pfet_01v8 0.90 5.42 w 1 l 0.15 viadrn 0 ;# M7
    periphery::device pfet_01v8 4.62 5.42 w 1 l 0.15 viasrc 0 ;# M8
    periphery::device nfet_01v8 1.95 8.86 w 2 l 0.15 ;# M3
    periphery::device nfet_01v8 3.57 8.86 w 2 l 0.15 ;# M4
    periphery::pair li 2.085 4.435 2.255 4.92
    periphery::pair li 0.595 4.435 0.765 4.92

    # outa and outb down to the output stage
    periphery::pair met1 1.615 6.92 1.845 7.86
    periphery::pair met1 0.18 5.30 1.845 5.53
    periphery::m1_m2 0.34 5.415
    periphery::m1_m2 5.18 5.415
    periphery::pair met2 0.24 $row1 0.44 5.415

    # Cross coupling
    # Both halves cross on li with equal lengths; the crossing forces the two lanes to
    # different heights, which is the one departure from mirror symmetry.
    set lane_b 7.24
    set lane_a 7.58
    periphery::pair poly 1.875 6.92 2.025 7.86
    periphery::poly_contact 1.95 $lane_b
    periphery::poly_contact 3.57 $lane_a
    periphery::rect li 1.785 [expr {$lane_b - 0.085}] 3.875 [expr {$lane_b + 0.085}]
    periphery::rect li 1.645 [expr {$lane_a - 0.085}] 3.735 [expr {$lane_a + 0.085}]
    periphery::li_m1 3.79 $lane_b
    periphery::li_m1 1.73 $lane_a

    # sae to M7 and M8
    periphery::pair poly 0.825 5.92 0.975 6.24
    periphery::poly_contact 0.90 6.24
    periphery::poly_contact 4.62 6.24
    periphery::li_m1 0.90 6.24
    periphery::li_m1 4.62 6.24
    periphery::m1_m2 0.90 6.24
    periphery::m1_m2 4.62 6.24
    periphery::pair met2 0.80 6.24 1.00 13.81

    # INPUT PAIR
    # M1 and M2 meet on a shared tail contact on the centre line; xa and xb are their middle contacts.
    periphery::device nfet_01v8 2.17 11.45 w 2 l 0.3 nf 2 ;# M1
    periphery::device nfet_01v8 3.35 11.45 w 2 l 0.3 nf 2 ;# M2
    periphery::pair poly 1.365 10.20 2.54 10.375
    periphery::poly_contact 1.50 10.145
    periphery::poly_contact 4.02 10.145
    periphery::li_m1 1.50 10.145
    periphery::li_m1 4.02 10.145
    periphery::pair met1 0.30 10.00 1.645 10.29
    periphery::m1_m2 0.46 10.145
    periphery::m1_m2 5.06 10.145

    # Tail
    periphery::rect met1 1.465 12.60 4.055 12.83
    foreach x {1.58 2.76 3.94} {
        periphery::rect met1 [expr {$x - 0.115}] 12.45 [expr {$x + 0.115}] 12.60
    }
    periphery::rect li 2.675 12.47 2.845 12.98

    # xa and xb
    foreach y {14.60 11.45 8.86} {
        periphery::m1_m2 2.17 $y
        periphery::m1_m2 3.35 $y
    }
    periphery::pair met2 2.07 8.86 2.27 14.60

    # TAIL DEVICE AND SAE
    periphery::device nfet_01v8 2.76 13.25 w 0.5 l 0.3 nf 2 viasrc 0 ;# M11
    periphery::pair psd 0.315 13.045 1.755 13.455
    periphery::rect met1 0 13.06 $width 13.44 ;# vss
    periphery::pair li 0.39 13.165 1.68 13.335
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {0.475 + 0.44 * $i}]
        periphery::pair psc $x 13.165 [expr {$x + 0.17}] 13.335
        periphery::pair mcon $x 13.165 [expr {$x + 0.17}] 13.335
    }
    periphery::rect poly 2.39 13.58 3.13 13.78
    periphery::poly_contact 2.76 13.80
    periphery::rect mcon 2.675 13.715 2.845 13.885
    periphery::rect met1 0 13.66 $width 13.96 ;# sae

    # PRECHARGE OF XA AND XB
    periphery::rect nwell 0 13.87 $width $height
    periphery::device pfet_01v8 1.95 14.60 w 0.84 l 0.15 viadrn 0 ;# M9
    periphery::device pfet_01v8 3.57 14.60 w 0.84 l 0.15 viasrc 0 ;# M10
    periphery::pair poly 1.875 13.81 2.025 14.18
    periphery::poly_contact 1.95 13.81
    periphery::poly_contact 3.57 13.81
    periphery::rect mcon 1.865 13.725 2.035 13.895
    periphery::rect mcon 3.485 13.725 3.655 13.895
    periphery::m1_m2 0.90 13.81
    periphery::m1_m2 4.62 13.81
    periphery::tap_rail n 15.495
    periphery::pair li 1.645 15.02 1.815 15.495

    # SUPPLY STRAPS
    # The met3 vdd straps join both vdd rails here and carry on into the blocks above and
    # below; a met2 stub hands vss down to the WZ driver.
    foreach x {1.035 4.485} {
        foreach y {4.435 15.495} {
            periphery::m1_m2 $x $y
            periphery::m2_m3 $x $y
        }
        periphery::rect met3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    }
    periphery::m1_m2 5.00 0.52
    periphery::rect met2 4.90 0 5.10 0.52

    # VERTICAL TRACKS
    periphery::pair met2 0.36 10.145 0.56 $height
    periphery::pair met2 1.51 13.25 1.71 $height
    periphery::m1_m2 1.61 13.25
    periphery::m1_m2 3.91 13.25

    # wz crosses on met3 over a met2 vss plate, which shields it from the latch nodes
    # and also ties the two vss rails together.
    periphery::rect met2 2.66 15.55 2.86 $height
    periphery::rect met2 2.66 0 2.86 0.60
    periphery::m2_m3 2.76 15.70
    periphery::m2_m3 2.76 0.40
    periphery::rect met3 2.61 0.235 2.91 15.865
    periphery::rect met2 2.56 0.75 2.96 15.30
    periphery::m1_m2 2.76 13.25
    periphery::rect met1 2.60 0.70 2.92 1.21
    periphery::m1_m2 2.76 1.05

    periphery::end
}
