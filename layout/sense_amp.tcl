proc draw_sense_amp {} {
    set caller [cellname list window]
    set old_units [units]
    units internal

    # The kit's SRAM library on Magic's search path has a sense_amp of its own. The cell is
    # made in memory before the load, and one already read from the kit is emptied and loses
    # the GDS pointers that gds write would otherwise copy from.
    if {[lsearch -exact [cellname list allcells] sense_amp] < 0} {
        cellname create sense_amp
    }
    load sense_amp
    foreach key {GDS_FILE GDS_START GDS_END FIXED_BBOX} {
        property $key ""
    }
    box values -100um -100um 100um 100um
    select area
    delete
    select clear

    set width 5.52
    set height 16.05

    # HELPERS
    set rect {{layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}

    set pair {{layer x1 y1 x2 y2} {
        upvar 1 rect rect width width
        apply $rect $layer $x1 $y1 $x2 $y2
        apply $rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
    }}

    # Kit device with its gate centre at (x, y), flattened into the cell
    set device {{model x y args} {
        box values 0 0 1um 1um
        set scale [lindex [box values] 2]
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            guard 0 topc 0 botc 0 {*}$args]
        pushstack $name
        box values -5000 -5000 5000 5000
        select clear
        select area [string range $model 0 3]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        popstack
        box values 0 0 0 0
        set use [getcell $name child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] \
            parent [expr {round($x * $scale)}] [expr {round($y * $scale)}]]
        flatten -doinplace $use
    }}

    set poly_contact {{x y} {
        upvar 1 rect rect
        apply $rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        apply $rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        apply $rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }}

    set li_m1 {{x y} {
        upvar 1 rect rect
        apply $rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        apply $rect met1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        apply $rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }}

    set m1_m2 {{x y} {
        upvar 1 rect rect
        apply $rect met1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $rect met2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}

    set m2_m3 {{x y} {
        upvar 1 rect rect
        apply $rect met2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        apply $rect met3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        apply $rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}

    # Full-width rail centred at y over a tap strip. The strip stops 0.315 um short of the
    # side edges so that its implant keeps clear of the neighbouring column's.
    set tap_rail {{kind y} {
        upvar 1 rect rect width width
        lassign [expr {$kind eq "n" ? "nsd nsc" : "psd psc"}] tap cut
        apply $rect $tap 0.315 [expr {$y - 0.205}] [expr {$width - 0.315}] [expr {$y + 0.205}]
        apply $rect li 0.39 [expr {$y - 0.085}] [expr {$width - 0.39}] [expr {$y + 0.085}]
        apply $rect met1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        for {set i 0} {$i < 11} {incr i} {
            set x [expr {0.475 + 0.44 * $i}]
            apply $rect $cut $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
            apply $rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        }
    }}

    # OUTPUT STAGE
    # Inverters make set and reset from outa and outb, and two NOR gates hold q.
    # Gate columns: outa 0.74, q 1.75, set 2.19, reset 3.33, qb 3.77, outb 4.78.
    apply $tap_rail p 0.52
    apply $rect nwell 0 2.39 $width 7.23
    apply $tap_rail n 4.435

    apply $device nfet_01v8 0.74 1.21 w 0.42 l 0.15 viadrn 0 ;# M21
    apply $device nfet_01v8 1.75 1.21 w 0.42 l 0.15 viadrn 0 ;# M19
    apply $device nfet_01v8 2.19 1.21 w 0.42 l 0.15 viasrc 0 ;# M18
    apply $device nfet_01v8 3.33 1.21 w 0.42 l 0.15 viadrn 0 ;# M14
    apply $device nfet_01v8 3.77 1.21 w 0.42 l 0.15 viasrc 0 ;# M15
    apply $device nfet_01v8 4.78 1.21 w 0.42 l 0.15 viasrc 0 ;# M23
    apply $device pfet_01v8 0.74 3.12 w 0.84 l 0.15 viadrn 0 ;# M20
    apply $device pfet_01v8 1.75 3.33 w 1.26 l 0.15 viasrc 0 ;# M17
    apply $device pfet_01v8 2.19 3.33 w 1.26 l 0.15 viadrn 0 viasrc 0 ;# M16
    apply $device pfet_01v8 3.33 3.33 w 1.26 l 0.15 viadrn 0 viasrc 0 ;# M12
    apply $device pfet_01v8 3.77 3.33 w 1.26 l 0.15 viadrn 0 ;# M13
    apply $device pfet_01v8 4.78 3.12 w 0.84 l 0.15 viasrc 0 ;# M22
    foreach x {0.74 1.75 2.19 3.33 3.77 4.78} {
        apply $rect poly [expr {$x - 0.075}] 1.42 [expr {$x + 0.075}] 2.70
    }
    foreach x {0.52 1.53 2.41} {
        apply $pair li [expr {$x - 0.085}] 0.52 [expr {$x + 0.085}] 1.00
    }
    apply $pair li 0.435 3.50 0.605 4.435
    apply $pair li 2.325 3.90 2.495 4.435

    # Gate contacts in three rows, so that pads on neighbouring columns keep the poly spacing
    set row1 1.695
    set row2 2.035
    set row3 2.375
    apply $poly_contact 0.74 $row1
    apply $poly_contact 4.78 $row1
    apply $poly_contact 1.75 $row1
    apply $poly_contact 3.77 $row2
    apply $poly_contact 2.19 $row3
    apply $poly_contact 3.28 $row3

    # outa and outb
    apply $pair li 0.255 [expr {$row1 - 0.085}] 0.74 [expr {$row1 + 0.085}]
    apply $li_m1 0.34 $row1
    apply $li_m1 5.18 $row1
    apply $m1_m2 0.34 $row1
    apply $m1_m2 5.18 $row1

    # set and reset
    apply $pair met1 0.845 1.00 1.075 3.54
    apply $rect li 0.875 [expr {$row3 - 0.085}] 2.355 [expr {$row3 + 0.085}]
    apply $rect li 3.165 [expr {$row3 - 0.085}] 4.645 [expr {$row3 + 0.085}]
    apply $li_m1 0.96 $row3
    apply $li_m1 4.56 $row3

    # qb
    apply $rect met1 1.855 1.00 2.085 2.715
    apply $rect met1 1.415 2.485 2.085 2.715
    apply $rect met1 1.415 2.485 1.645 3.96
    apply $rect li 1.885 [expr {$row2 - 0.085}] 3.935 [expr {$row2 + 0.085}]
    apply $li_m1 1.97 $row2

    # q
    apply $rect met1 3.435 1.00 3.665 2.715
    apply $rect met1 3.435 2.485 4.105 2.715
    apply $rect met1 3.875 2.485 4.105 3.96
    apply $rect li 1.585 [expr {$row1 - 0.085}] 3.635 [expr {$row1 + 0.085}]
    apply $li_m1 3.55 $row1
    apply $m1_m2 3.55 1.20
    apply $rect met2 3.45 0 3.65 1.20

    # LATCH
    # M3 and M5 share the gate column at 1.95, M4 and M6 the one at 3.57.
    apply $device pfet_01v8 1.95 5.92 w 2 l 0.15 viasrc 0 ;# M5
    apply $device pfet_01v8 3.57 5.92 w 2 l 0.15 viadrn 0 ;# M6
    apply $device pfet_01v8 0.90 5.42 w 1 l 0.15 viadrn 0 ;# M7
    apply $device pfet_01v8 4.62 5.42 w 1 l 0.15 viasrc 0 ;# M8
    apply $device nfet_01v8 1.95 8.86 w 2 l 0.15 ;# M3
    apply $device nfet_01v8 3.57 8.86 w 2 l 0.15 ;# M4
    apply $pair li 2.085 4.435 2.255 4.92
    apply $pair li 0.595 4.435 0.765 4.92

    # outa and outb down to the output stage
    apply $pair met1 1.615 6.92 1.845 7.86
    apply $pair met1 0.18 5.30 1.845 5.53
    apply $m1_m2 0.34 5.415
    apply $m1_m2 5.18 5.415
    apply $pair met2 0.24 $row1 0.44 5.415

    # Cross coupling
    # Both halves cross on li with equal lengths; the crossing forces the two lanes to
    # different heights, which is the one departure from mirror symmetry.
    set lane_b 7.24
    set lane_a 7.58
    apply $pair poly 1.875 6.92 2.025 7.86
    apply $poly_contact 1.95 $lane_b
    apply $poly_contact 3.57 $lane_a
    apply $rect li 1.785 [expr {$lane_b - 0.085}] 3.875 [expr {$lane_b + 0.085}]
    apply $rect li 1.645 [expr {$lane_a - 0.085}] 3.735 [expr {$lane_a + 0.085}]
    apply $li_m1 3.79 $lane_b
    apply $li_m1 1.73 $lane_a

    # sae to M7 and M8
    apply $pair poly 0.825 5.92 0.975 6.24
    apply $poly_contact 0.90 6.24
    apply $poly_contact 4.62 6.24
    apply $li_m1 0.90 6.24
    apply $li_m1 4.62 6.24
    apply $m1_m2 0.90 6.24
    apply $m1_m2 4.62 6.24
    apply $pair met2 0.80 6.24 1.00 13.81

    # INPUT PAIR
    # M1 and M2 meet on a shared tail contact on the centre line; xa and xb are their middle contacts.
    apply $device nfet_01v8 2.17 11.45 w 2 l 0.3 nf 2 ;# M1
    apply $device nfet_01v8 3.35 11.45 w 2 l 0.3 nf 2 ;# M2
    apply $pair poly 1.365 10.20 2.54 10.375
    apply $poly_contact 1.50 10.145
    apply $poly_contact 4.02 10.145
    apply $li_m1 1.50 10.145
    apply $li_m1 4.02 10.145
    apply $pair met1 0.30 10.00 1.645 10.29
    apply $m1_m2 0.46 10.145
    apply $m1_m2 5.06 10.145

    # Tail
    apply $rect met1 1.465 12.60 4.055 12.83
    foreach x {1.58 2.76 3.94} {
        apply $rect met1 [expr {$x - 0.115}] 12.45 [expr {$x + 0.115}] 12.60
    }
    apply $rect li 2.675 12.47 2.845 12.98

    # xa and xb
    foreach y {14.60 11.45 8.86} {
        apply $m1_m2 2.17 $y
        apply $m1_m2 3.35 $y
    }
    apply $pair met2 2.07 8.86 2.27 14.60

    # TAIL DEVICE AND SAE
    apply $device nfet_01v8 2.76 13.25 w 0.5 l 0.3 nf 2 viasrc 0 ;# M11
    apply $pair psd 0.315 13.045 1.755 13.455
    apply $rect met1 0 13.06 $width 13.44 ;# vss
    apply $pair li 0.39 13.165 1.68 13.335
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {0.475 + 0.44 * $i}]
        apply $pair psc $x 13.165 [expr {$x + 0.17}] 13.335
        apply $pair mcon $x 13.165 [expr {$x + 0.17}] 13.335
    }
    apply $rect poly 2.39 13.58 3.13 13.78
    apply $poly_contact 2.76 13.80
    apply $rect mcon 2.675 13.715 2.845 13.885
    apply $rect met1 0 13.66 $width 13.96 ;# sae

    # PRECHARGE OF XA AND XB
    apply $rect nwell 0 13.87 $width $height
    apply $device pfet_01v8 1.95 14.60 w 0.84 l 0.15 viadrn 0 ;# M9
    apply $device pfet_01v8 3.57 14.60 w 0.84 l 0.15 viasrc 0 ;# M10
    apply $pair poly 1.875 13.81 2.025 14.18
    apply $poly_contact 1.95 13.81
    apply $poly_contact 3.57 13.81
    apply $rect mcon 1.865 13.725 2.035 13.895
    apply $rect mcon 3.485 13.725 3.655 13.895
    apply $m1_m2 0.90 13.81
    apply $m1_m2 4.62 13.81
    apply $tap_rail n 15.495
    apply $pair li 1.645 15.02 1.815 15.495

    # SUPPLY STRAPS
    # The met3 vdd straps join both vdd rails here and carry on into the blocks above and
    # below; a met2 stub hands vss down to the WZ driver.
    foreach x {1.035 4.485} {
        foreach y {4.435 15.495} {
            apply $m1_m2 $x $y
            apply $m2_m3 $x $y
        }
        apply $rect met3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    }
    apply $m1_m2 5.00 0.52
    apply $rect met2 4.90 0 5.10 0.52

    # VERTICAL TRACKS
    apply $pair met2 0.36 10.145 0.56 $height
    apply $pair met2 1.51 13.25 1.71 $height
    apply $m1_m2 1.61 13.25
    apply $m1_m2 3.91 13.25

    # wz crosses on met3 over a met2 vss plate, which shields it from the latch nodes
    # and also ties the two vss rails together.
    apply $rect met2 2.66 15.55 2.86 $height
    apply $rect met2 2.66 0 2.86 0.60
    apply $m2_m3 2.76 15.70
    apply $m2_m3 2.76 0.40
    apply $rect met3 2.61 0.235 2.91 15.865
    apply $rect met2 2.56 0.75 2.96 15.30
    apply $m1_m2 2.76 13.25
    apply $rect met1 2.60 0.70 2.92 1.21
    apply $m1_m2 2.76 1.05

    select clear
    if {$caller ne "" && $caller ne "(UNNAMED)"} {
        load $caller
    }
    units {*}$old_units
}
