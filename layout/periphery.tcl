namespace eval periphery {
    variable width 5.52
    variable saved {}  ;# caller's cell and units
}

# CELL SET-UP
# The cell is made in memory before the load, and one already read from a kit library on
# Magic's search path (the SRAM library has a sense_amp) is emptied and loses the GDS
# pointers that gds write would otherwise copy from.
proc periphery::begin {cell} {
    variable saved [list [cellname list window] [units]]
    units internal

    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        cellname create $cell
    }
    load $cell
    foreach key {GDS_FILE GDS_START GDS_END FIXED_BBOX} {
        property $key ""
    }
    box values -100um -100um 100um 100um
    select area
    delete
    select clear
}

proc periphery::end {} {
    variable saved
    lassign $saved caller old_units
    select clear
    if {$caller ne "" && $caller ne "(UNNAMED)"} {
        load $caller
    }
    units {*}$old_units
}

# HELPERS
proc periphery::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A shape and its mirror image about the column's vertical centre line
proc periphery::pair {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Kit device with its gate centre at (x, y), flattened into the cell
proc periphery::device {model x y args} {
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
}

# Square centred at (x, y), given half its side
proc periphery::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc periphery::poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc periphery::li_m1 {x y} {
    square li $x $y 0.085
    square met1 $x $y 0.145
    square mcon $x $y 0.085
}

proc periphery::m1_m2 {x y} {
    square met1 $x $y 0.16
    square met2 $x $y 0.16
    square via1 $x $y 0.13
}

proc periphery::m2_m3 {x y} {
    rect met2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square met3 $x $y 0.165
    square via2 $x $y 0.14
}

# Full-width rail centred at y over a tap strip. The strip stops 0.315 um short of the
# side edges so that its implant keeps clear of the neighbouring column's.
proc periphery::tap_rail {kind y} {
    variable width
    lassign [expr {$kind eq "n" ? "nsd nsc" : "psd psc"}] tap cut
    rect $tap 0.315 [expr {$y - 0.205}] [expr {$width - 0.315}] [expr {$y + 0.205}]
    rect li 0.39 [expr {$y - 0.085}] [expr {$width - 0.39}] [expr {$y + 0.085}]
    rect met1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    for {set i 0} {$i < 11} {incr i} {
        set x [expr {0.475 + 0.44 * $i}]
        rect $cut $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}
