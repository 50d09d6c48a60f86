set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set blocks {swdr_cell rbl_precharge sense_amp wz_driver}
set pitch 5.52
set rows 16

proc column_fail {message} {
    puts stderr "column.tcl: $message"
    exit 1
}

proc column_size {cell} {
    load $cell
    select top cell
    set size [list [magic::i2u [box width]] [magic::i2u [box height]]]
    select clear
    load column
    return $size
}

proc column_label {name layer x0 y0 x1 y1 {index 0}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# A line of cell k, given by its y range in the cell, in the column's coordinates
proc column_line {k y0 y1} {
    global array_y cell_h
    set bottom [expr {$array_y + $k * $cell_h}]
    if {$k % 2 == 0} {
        return [list [expr {$bottom + $y0}] [expr {$bottom + $y1}]]
    }
    return [list [expr {$bottom + $cell_h - $y1}] [expr {$bottom + $cell_h - $y0}]]
}

if {[catch {

    # BLOCKS
    foreach block $blocks {
        set file [file join $here $block.tcl]
        if {![file exists $file]} {
            column_fail "missing $file"
        }
        if {[catch {source $file} message]} {
            column_fail "$file: $message"
        }
    }
    cellname create column
    load column
    foreach block $blocks {
        if {[catch {draw_$block} message]} {
            column_fail "draw_$block: $message"
        }
        load column
    }
    foreach block $blocks {
        lassign [column_size $block] width height($block)
        if {abs($width - $pitch) > 0.001} {
            column_fail "$block is $width um wide, not $pitch um"
        }
    }

    # STACK
    # Odd rows are mirrored, so that each pair of cells shares its vss rail and taps.
    set base(wz_driver) 0.0
    set base(sense_amp) $height(wz_driver)
    set base(rbl_precharge) [expr {$base(sense_amp) + $height(sense_amp)}]
    set array_y [expr {$base(rbl_precharge) + $height(rbl_precharge)}]
    set cell_h $height(swdr_cell)
    set top_y [expr {$array_y + $rows * $cell_h}]
    box values 0 0 0 0
    foreach block {wz_driver sense_amp rbl_precharge} {
        getcell $block child 0 0 parent 0um $base($block)um
    }
    for {set k 0} {$k < $rows} {incr k} {
        if {$k % 2 == 0} {
            getcell swdr_cell child 0 0 parent 0um [expr {$array_y + $k * $cell_h}]um
        } else {
            getcell swdr_cell v child 0 0 parent 0um [expr {$array_y + ($k + 1) * $cell_h}]um
        }
    }

    # PORTS
    # In the order of spice/column.spice
    set index 0
    foreach {net y0 y1} {rwl 0.15 0.48 wwl 0.78 1.11 ws 2.04 2.37} {
        for {set k 0} {$k < $rows} {incr k} {
            lassign [column_line $k $y0 $y1] bottom top
            column_label $net$k metal3 0 $bottom $pitch $top [incr index]
        }
    }
    # Where the periphery blocks bring each pin to their edge, in each block's coordinates
    set pins {
        d     wz_driver     metal2 0.65 0.0   0.85 0.20
        wz_en wz_driver     metal1 0.0  0.92  0.3  1.22
        pch_b rbl_precharge metal1 0.0  0.20  0.3  0.46
        sae   sense_amp     metal1 0.0  13.66 0.3  13.96
        q     sense_amp     metal2 3.45 0.0   3.65 0.20
    }
    foreach {net block layer x0 y0 x1 y1} $pins {
        column_label $net $layer $x0 [expr {$base($block) + $y0}] $x1 [expr {$base($block) + $y1}] \
            [incr index]
    }
    column_label wz metal2 2.66 $array_y 2.86 $top_y [incr index]
    # Each row's vdd line is a piece of its own until the array joins the rows at its edge.
    set vdd_index [incr index]
    column_label vdd metal1 0.0 [expr {$base(wz_driver) + 5.935}] 0.3 \
        [expr {$base(wz_driver) + 6.415}] $vdd_index
    for {set k 0} {$k < $rows} {incr k} {
        lassign [column_line $k 1.41 1.74] bottom top
        column_label vdd metal3 0 $bottom $pitch $top $vdd_index
    }
    column_label vddwz metal1 0.0 [expr {$base(wz_driver) + 9.875}] 0.3 \
        [expr {$base(wz_driver) + 10.355}] [incr index]
    column_label vss metal1 0.0 [expr {$base(wz_driver) + 0.28}] 0.3 \
        [expr {$base(wz_driver) + 0.76}] [incr index]

    # Read bitlines, labelled for benches
    column_label rbl metal2 0.36 $array_y 0.56 $top_y
    column_label rblb metal2 4.96 $array_y 5.16 $top_y

    # OUTPUT
    set out [file join $root build layout]
    set gds [file join $out column.gds]
    file mkdir $out
    file delete -force $gds
    load column
    select top cell
    puts [format "column: %.2f x %.2f um, cell %.2f um, periphery %.2f um" \
        [magic::i2u [box width]] [magic::i2u [box height]] $cell_h $array_y]
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        column_fail "no $gds written"
    }

} message]} {
    column_fail $message
}
quit -noprompt
