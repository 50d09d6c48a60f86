proc draw_rbl_precharge {} {
    set caller [cellname list window]
    set old_units [units]
    units internal

    # Made in memory before the load, and emptied of anything a kit cell of the same name
    # on Magic's search path may have brought, GDS pointers included.
    if {[lsearch -exact [cellname list allcells] rbl_precharge] < 0} {
        cellname create rbl_precharge
    }
    load rbl_precharge
    foreach key {GDS_FILE GDS_START GDS_END FIXED_BBOX} {
        property $key ""
    }
    box values -100um -100um 100um 100um
    select area
    delete
    select clear

    set width 5.52
    set height 3.81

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

    # WELL AND RAILS
    # The nwell stops 1.27 um below the top edge, so that no well of the cell above comes too close.
    apply $rect nwell 0 0 $width 2.54
    apply $tap_rail n 2.155
    apply $rect met1 0 0.20 $width 0.46 ;# pch_b

    # DEVICES
    # MP3 sits lower so that all three gate contacts land on pch_b.
    apply $device pfet_01v8 0.68 1.15 w 1 l 0.15 botc 1 viasrc 0 ;# MP1
    apply $device pfet_01v8 4.84 1.15 w 1 l 0.15 botc 1 viadrn 0 ;# MP2
    apply $device pfet_01v8 2.76 0.97 w 0.64 l 0.15 botc 1 ;# MP3
    apply $rect li 0.815 1.60 0.985 2.155
    apply $rect li 4.535 1.60 4.705 2.155

    # BITLINES
    apply $rect met1 0.345 1.00 2.655 1.24
    apply $rect met1 2.865 1.00 5.175 1.24
    apply $m1_m2 0.46 1.12
    apply $m1_m2 5.06 1.12

    # VDD STRAPS
    foreach x {1.035 4.485} {
        apply $m1_m2 $x 2.155
        apply $m2_m3 $x 2.155
        apply $rect met3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 2.32
    }

    # VERTICAL TRACKS
    foreach x {0.46 1.61 2.76 3.91 5.06} {
        apply $rect met2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height
    }

    select clear
    if {$caller ne "" && $caller ne "(UNNAMED)"} {
        load $caller
    }
    units {*}$old_units
}
