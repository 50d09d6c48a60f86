source [file join [file dirname [file normalize [info script]]] periphery.tcl]

proc draw_rbl_precharge {} {
    periphery::begin rbl_precharge
    set width $periphery::width
    set height 3.81

    # WELL AND RAILS
    # The nwell stops 1.27 um below the top edge, so that no well of the cell above comes too close.
    periphery::rect nwell 0 0 $width 2.54
    periphery::tap_rail n 2.155
    periphery::rect met1 0 0.20 $width 0.46 ;# pch_b

    # DEVICES
    # MP3 sits lower so that all three gate contacts land on pch_b.
    periphery::device pfet_01v8 0.68 1.15 w 1 l 0.15 botc 1 viasrc 0 ;# MP1
    periphery::device pfet_01v8 4.84 1.15 w 1 l 0.15 botc 1 viadrn 0 ;# MP2
    periphery::device pfet_01v8 2.76 0.97 w 0.64 l 0.15 botc 1 ;# MP3
    periphery::pair li 0.815 1.60 0.985 2.155

    # BITLINES
    periphery::pair met1 0.345 1.00 2.655 1.24
    periphery::m1_m2 0.46 1.12
    periphery::m1_m2 5.06 1.12

    # VDD STRAPS
    foreach x {1.035 4.485} {
        periphery::m1_m2 $x 2.155
        periphery::m2_m3 $x 2.155
        periphery::rect met3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 2.32
    }

    # VERTICAL TRACKS
    foreach x {0.46 1.61 2.76 3.91 5.06} {
        periphery::rect met2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height
    }

    periphery::end
}
