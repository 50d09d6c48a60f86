set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set out [file join $root build layout]
set pitch 5.52
set rows 16

# Heights in the drawn column, from its own stack: WZ driver, sense amplifier, precharge, cells
set array_y 30.66
set top_y 70.98
set cell_h 2.52
set periphery_vdd {6.175 15.235 26.295 29.005}
set periphery_vss {0.52 11.32}

proc array_fail {message} {
    puts stderr "array.tcl: $message"
    exit 1
}

proc array_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# The vdd line of cell k on metal 3, in the column's coordinates
proc array_vdd_line {k} {
    global array_y cell_h
    set bottom [expr {$array_y + $k * $cell_h}]
    if {$k % 2 == 0} {
        return [list [expr {$bottom + 1.41}] [expr {$bottom + 1.74}]]
    }
    return [list [expr {$bottom + 0.78}] [expr {$bottom + 1.11}]]
}

proc span {a b} {
    return [lsort -real [list $a $b]]
}

# EDGE
# side is -1 at the left edge (x0 = 0) and +1 at the right (x0 = the last column's right side).
# The dummy track stands where the missing neighbour's nearest bitline would be, so that the edge
# columns' bitlines see the same wiring as the inner ones. It is tied to vdd.
proc array_edge {x0 side} {
    global array_y top_y rows periphery_vdd periphery_vss
    set dummy [expr {$x0 + $side * 0.46}]
    set vdd_x [expr {$x0 + $side * 1.10}]
    set vss_x [expr {$x0 + $side * 1.90}]
    set vdd_end [expr {$x0 + $side * 1.30}]
    set vss_end [expr {$x0 + $side * 2.10}]

    periphery::rect met2 [expr {$dummy - 0.10}] $array_y [expr {$dummy + 0.10}] $top_y
    lassign [span $dummy $vdd_x] a b
    periphery::rect met2 $a [expr {$top_y - 0.40}] $b [expr {$top_y - 0.10}]

    # SUPPLY STRAPS
    periphery::rect met2 [expr {$vdd_x - 0.20}] 0 [expr {$vdd_x + 0.20}] $top_y
    periphery::rect met2 [expr {$vss_x - 0.20}] 0 [expr {$vss_x + 0.20}] $top_y

    # Periphery rails on metal 1
    foreach y $periphery_vdd {
        lassign [span $x0 $vdd_end] a b
        periphery::rect met1 $a [expr {$y - 0.24}] $b [expr {$y + 0.24}]
        periphery::m1_m2 $vdd_x $y
    }
    foreach y $periphery_vss {
        lassign [span $x0 $vss_end] a b
        periphery::rect met1 $a [expr {$y - 0.24}] $b [expr {$y + 0.24}]
        periphery::m1_m2 $vss_x $y
    }

    # Cell rows: vdd lines on metal 3, shared vss rails on metal 1
    for {set k 0} {$k < $rows} {incr k} {
        lassign [array_vdd_line $k] y0 y1
        lassign [span $x0 $vdd_end] a b
        periphery::rect met3 $a $y0 $b $y1
        periphery::m2_m3 $vdd_x [expr {($y0 + $y1) / 2}]
    }
    for {set j 0} {$j < $rows / 2} {incr j} {
        set y [expr {$array_y + (2 * $j + 1) * 2.52}]
        lassign [span $x0 $vss_end] a b
        periphery::rect met1 $a [expr {$y - 0.26}] $b [expr {$y + 0.26}]
        periphery::m1_m2 $vss_x $y
    }
}

# SHIELDS
# A vss track on every boundary between columns, and at both edges, keeps a neighbour's falling
# bitline and its WZ off the lines beside it. Each track meets the cells' shared vss rails.
proc array_shields {count} {
    global pitch array_y top_y rows
    for {set j 0} {$j <= $count} {incr j} {
        set x [expr {$j * $pitch}]
        periphery::rect met2 [expr {$x - 0.22}] $array_y [expr {$x + 0.19}] $top_y
        for {set k 0} {$k < $rows / 2} {incr k} {
            periphery::m1_m2 $x [expr {$array_y + (2 * $k + 1) * 2.52}]
        }
    }
}

# COLUMNS
# count columns abutted at the pitch, without mirroring, with an edge at both sides. Ports follow
# the order of the cell's subcircuit in spice/regular.py.
proc array_draw {name count} {
    global pitch rows array_y top_y
    cellname create $name
    load $name
    box values 0 0 0 0
    for {set j 0} {$j < $count} {incr j} {
        getcell column child 0 0 parent [expr {$j * $pitch}]um 0um
    }
    set width [expr {$count * $pitch}]
    array_edge 0 -1
    array_edge $width 1
    array_shields $count

    # PORTS
    set index 0
    foreach {net y0 y1} {rwl 0.15 0.48 wwl 0.78 1.11 ws 2.04 2.37} {
        for {set k 0} {$k < $rows} {incr k} {
            set bottom [expr {$array_y + $k * 2.52}]
            if {$k % 2 == 0} {
                set lo [expr {$bottom + $y0}]
                set hi [expr {$bottom + $y1}]
            } else {
                set lo [expr {$bottom + 2.52 - $y1}]
                set hi [expr {$bottom + 2.52 - $y0}]
            }
            array_label $net$k metal3 0 $lo $pitch $hi [incr index]
        }
    }
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$j * $pitch}]
        array_label d$j metal2 [expr {$x + 0.65}] 0.0 [expr {$x + 0.85}] 0.20 [incr index]
    }
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$j * $pitch}]
        array_label q$j metal2 [expr {$x + 3.45}] 10.80 [expr {$x + 3.65}] 11.00 [incr index]
    }
    array_label wz_en metal1 0.0 0.92 0.3 1.22 [incr index]
    array_label pch_b metal1 0.0 27.05 0.3 27.31 [incr index]
    array_label sae metal1 0.0 24.46 0.3 24.76 [incr index]
    array_label vdd metal2 -1.30 0 -0.90 $top_y [incr index]
    array_label vddwz metal1 0.0 9.875 0.3 10.355 [incr index]
    array_label vss metal2 -2.10 0 -1.70 $top_y [incr index]

    set gds [file join $::out $name.gds]
    file delete -force $gds
    select top cell
    puts [format "%s: %d columns, %.2f x %.2f um" $name $count \
        [magic::i2u [box width]] [magic::i2u [box height]]]
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        array_fail "no $gds written"
    }
}

if {[catch {
    source [file join $here periphery.tcl]
    set column_gds [file join $out column.gds]
    if {![file exists $column_gds]} {
        array_fail "missing $column_gds"
    }
    gds read $column_gds
    array_draw array 16
    array_draw column3 3
} message]} {
    array_fail $message
}
quit -noprompt
