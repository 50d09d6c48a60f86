proc draw_wz_driver {} {
    set caller [cellname list window]
    set old_units [units]
    units internal

    # Made in memory before the load, and emptied of anything a kit cell of the same name
    # on Magic's search path may have brought, GDS pointers included.
    if {[lsearch -exact [cellname list allcells] wz_driver] < 0} {
        cellname create wz_driver
    }
    load wz_driver
    foreach key {GDS_FILE GDS_START GDS_END FIXED_BBOX} {
        property $key ""
    }
    box values -100um -100um 100um 100um
    select area
    delete
    select clear

    set width 5.52
    set height 10.80

    # HELPERS
    set rect {{layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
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

    # RAILS
    apply $tap_rail p 0.52
    apply $rect met1 0 0.92 $width 1.22 ;# wz_en
    apply $rect nwell 0 3.71 $width 6.56
    apply $tap_rail n 6.175
    apply $rect nwell 0 7.83 $width 10.50
    apply $tap_rail n 10.115

    # NMOS ROW
    # The kit generator interleaves gate contacts on multi-finger devices shorter than 0.26 um,
    # so MN4 and MP4 are drawn as two single fingers sharing the wz contact.
    apply $device nfet_01v8 0.88 1.99 w 1.26 l 0.15 viadrn 0 viasrc 0 ;# MN2
    apply $device nfet_01v8 1.32 1.99 w 1.26 l 0.15 viadrn 0 ;# MN1
    apply $device nfet_01v8 2.54 2.12 w 1 l 0.15 viadrn 0 ;# MN4
    apply $device nfet_01v8 2.98 2.12 w 1 l 0.15 viasrc 0 ;# MN4
    apply $device nfet_01v8 3.99 2.12 w 1 l 0.15 viasrc 0 ;# MN3
    apply $rect li 0.575 0.52 0.745 1.36
    foreach x {2.32 3.20 4.21} {
        apply $rect li [expr {$x - 0.085}] 0.52 [expr {$x + 0.085}] 1.62
    }

    # PMOS ROW
    apply $device pfet_01v8 0.88 4.44 w 0.84 l 0.15 viadrn 0 ;# MP2
    apply $device pfet_01v8 1.32 4.44 w 0.84 l 0.15 viasrc 0 ;# MP1
    apply $device pfet_01v8 3.99 4.86 w 1.68 l 0.15 viasrc 0 ;# MP3
    foreach x {0.66 1.54} {
        apply $rect li [expr {$x - 0.085}] 4.86 [expr {$x + 0.085}] 6.175
    }
    apply $rect li 4.125 5.70 4.295 6.175

    # GATE CONTACTS
    foreach x {0.88 1.32 3.99} {
        apply $rect poly [expr {$x - 0.075}] 2.62 [expr {$x + 0.075}] 4.02
    }
    apply $rect poly 2.465 2.695 3.055 2.845
    set row1 2.895
    set row2 3.355
    set row3 3.695

    # wz_en
    apply $poly_contact 0.88 $row1
    apply $rect li 0.215 [expr {$row1 - 0.085}] 0.88 [expr {$row1 + 0.085}]
    apply $li_m1 0.30 $row1
    apply $m1_m2 0.30 $row1
    apply $m1_m2 0.30 1.07
    apply $rect met2 0.20 1.07 0.40 $row1

    # d
    apply $poly_contact 1.32 $row2
    apply $rect li 0.665 [expr {$row2 - 0.085}] 1.32 [expr {$row2 + 0.085}]
    apply $li_m1 0.75 $row2
    apply $m1_m2 0.75 $row2
    apply $rect met2 0.65 0 0.85 $row2

    # pull_b
    apply $rect met1 1.425 2.62 1.655 3.92
    apply $rect met1 0.985 3.69 1.655 3.92
    apply $rect met1 0.985 3.69 1.215 4.02
    apply $li_m1 1.54 $row3
    apply $poly_contact 3.99 $row3
    apply $rect li 1.455 [expr {$row3 - 0.085}] 4.155 [expr {$row3 + 0.085}]

    # pull
    apply $rect met1 3.655 2.62 3.885 4.02
    apply $poly_contact 2.76 $row1
    apply $rect mcon 2.675 [expr {$row1 - 0.085}] 2.845 [expr {$row1 + 0.085}]
    apply $rect met1 1.84 2.765 3.885 3.025
    apply $m1_m2 2.00 $row1
    apply $rect met2 1.90 $row1 2.10 7.82

    # OUTPUT PMOS
    # MP4 has the vddwz well to itself, 1.27 um clear of the vdd well below.
    apply $device pfet_01v8 2.54 8.89 w 1.5 l 0.15 viadrn 0 ;# MP4
    apply $device pfet_01v8 2.98 8.89 w 1.5 l 0.15 viasrc 0 ;# MP4
    apply $rect poly 2.465 7.915 3.055 8.065
    apply $poly_contact 2.76 7.82
    apply $rect mcon 2.675 7.735 2.845 7.905
    apply $rect met1 1.84 7.69 2.905 7.95
    apply $m1_m2 2.00 7.82
    foreach x {2.32 3.20} {
        apply $rect li [expr {$x - 0.085}] 9.64 [expr {$x + 0.085}] 10.115
    }

    # SUPPLY STRAPS
    # vdd meets the sense amplifier's met3 straps, vss its bottom rail on met2.
    foreach x {1.035 4.485} {
        apply $m1_m2 $x 6.175
        apply $m2_m3 $x 6.175
        apply $rect met3 [expr {$x - 0.15}] 6.01 [expr {$x + 0.15}] $height
    }
    apply $m1_m2 5.00 0.52
    apply $rect met2 4.90 0.52 5.10 $height

    # VERTICAL TRACKS
    # q from the sense amplifier passes straight through.
    apply $m1_m2 2.76 2.12
    apply $m1_m2 2.76 8.89
    apply $rect met2 2.66 2.12 2.86 $height
    apply $rect met2 3.45 0 3.65 $height

    select clear
    if {$caller ne "" && $caller ne "(UNNAMED)"} {
        load $caller
    }
    units {*}$old_units
}
