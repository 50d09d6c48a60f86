source [file join [file dirname [file normalize [info script]]] periphery.tcl]

proc draw_wz_driver {} {
    periphery::begin wz_driver
    set width $periphery::width
    set height 10.80

    # RAILS
    periphery::tap_rail p 0.52
    periphery::rect met1 0 0.92 $width 1.22 ;# wz_en
    periphery::rect nwell 0 3.71 $width 6.56
    periphery::tap_rail n 6.175
    periphery::rect nwell 0 7.83 $width 10.50
    periphery::tap_rail n 10.115

    # NMOS ROW
    # The kit generator interleaves gate contacts on multi-finger devices shorter than 0.26 um,
    # so MN4 and MP4 are drawn as two single fingers sharing the wz contact.
    periphery::device nfet_01v8 0.88 1.99 w 1.26 l 0.15 viadrn 0 viasrc 0 ;# MN2
    periphery::device nfet_01v8 1.32 1.99 w 1.26 l 0.15 viadrn 0 ;# MN1
    periphery::device nfet_01v8 2.54 2.12 w 1 l 0.15 viadrn 0 ;# MN4
    periphery::device nfet_01v8 2.98 2.12 w 1 l 0.15 viasrc 0 ;# MN4
    periphery::device nfet_01v8 3.99 2.12 w 1 l 0.15 viasrc 0 ;# MN3
    periphery::rect li 0.575 0.52 0.745 1.36
    foreach x {2.32 3.20 4.21} {
        periphery::rect li [expr {$x - 0.085}] 0.52 [expr {$x + 0.085}] 1.62
    }

    # PMOS ROW
    periphery::device pfet_01v8 0.88 4.44 w 0.84 l 0.15 viadrn 0 ;# MP2
    periphery::device pfet_01v8 1.32 4.44 w 0.84 l 0.15 viasrc 0 ;# MP1
    periphery::device pfet_01v8 3.99 4.86 w 1.68 l 0.15 viasrc 0 ;# MP3
    foreach x {0.66 1.54} {
        periphery::rect li [expr {$x - 0.085}] 4.86 [expr {$x + 0.085}] 6.175
    }
    periphery::rect li 4.125 5.70 4.295 6.175

    # GATE CONTACTS
    foreach x {0.88 1.32 3.99} {
        periphery::rect poly [expr {$x - 0.075}] 2.62 [expr {$x + 0.075}] 4.02
    }
    periphery::rect poly 2.465 2.695 3.055 2.845
    set row1 2.895
    set row2 3.355
    set row3 3.695

    # wz_en
    periphery::poly_contact 0.88 $row1
    periphery::rect li 0.215 [expr {$row1 - 0.085}] 0.88 [expr {$row1 + 0.085}]
    periphery::li_m1 0.30 $row1
    periphery::m1_m2 0.30 $row1
    periphery::m1_m2 0.30 1.07
    periphery::rect met2 0.20 1.07 0.40 $row1

    # d
    periphery::poly_contact 1.32 $row2
    periphery::rect li 0.665 [expr {$row2 - 0.085}] 1.32 [expr {$row2 + 0.085}]
    periphery::li_m1 0.75 $row2
    periphery::m1_m2 0.75 $row2
    periphery::rect met2 0.65 0 0.85 $row2

    # pull_b
    periphery::rect met1 1.425 2.62 1.655 3.92
    periphery::rect met1 0.985 3.69 1.655 3.92
    periphery::rect met1 0.985 3.69 1.215 4.02
    periphery::li_m1 1.54 $row3
    periphery::poly_contact 3.99 $row3
    periphery::rect li 1.455 [expr {$row3 - 0.085}] 4.155 [expr {$row3 + 0.085}]

    # pull
    periphery::rect met1 3.655 2.62 3.885 4.02
    periphery::poly_contact 2.76 $row1
    periphery::rect mcon 2.675 [expr {$row1 - 0.085}] 2.845 [expr {$row1 + 0.085}]
    periphery::rect met1 1.84 2.765 3.885 3.025
    periphery::m1_m2 2.00 $row1
    periphery::rect met2 1.90 $row1 2.10 7.82

    # OUTPUT PMOS
    # MP4 has the vddwz well to itself, 1.27 um clear of the vdd well below.
    periphery::device pfet_01v8 2.54 8.89 w 1.5 l 0.15 viadrn 0 ;# MP4
    periphery::device pfet_01v8 2.98 8.89 w 1.5 l 0.15 viasrc 0 ;# MP4
    periphery::rect poly 2.465 7.915 3.055 8.065
    periphery::poly_contact 2.76 7.82
    periphery::rect mcon 2.675 7.735 2.845 7.905
    periphery::rect met1 1.84 7.69 2.905 7.95
    periphery::m1_m2 2.00 7.82
    foreach x {2.32 3.20} {
        periphery::rect li [expr {$x - 0.085}] 9.64 [expr {$x + 0.085}] 10.115
    }

    # SUPPLY STRAPS
    # vdd meets the sense amplifier's met3 straps, vss its bottom rail on met2.
    foreach x {1.035 4.485} {
        periphery::m1_m2 $x 6.175
        periphery::m2_m3 $x 6.175
        periphery::rect met3 [expr {$x - 0.15}] 6.01 [expr {$x + 0.15}] $height
    }
    periphery::m1_m2 5.00 0.52
    periphery::rect met2 4.90 0.52 5.10 $height

    # VERTICAL TRACKS
    # q from the sense amplifier passes straight through.
    periphery::m1_m2 2.76 2.12
    periphery::m1_m2 2.76 8.89
    periphery::rect met2 2.66 2.12 2.86 $height
    periphery::rect met2 3.45 0 3.65 $height

    periphery::end
}
