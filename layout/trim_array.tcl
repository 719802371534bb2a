drc off
crashbackups stop
file mkdir build/layout
cd build/layout

# start from empty cells, because load would read an old copy from here
foreach old [glob -nocomplain trim_array*.mag] {file delete $old}

set unit 8.87
set pitch 10.67
set rows 13
set columns 15
set a_columns {1 4 7 10 13}
set fixed 30

set track_pitch 0.9
set track_width 0.3
set bus_pitch 1.2
set bus_width 0.38
set tie_offset 2.0
set trim_pitch 0.8

proc rect {type x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

proc square {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name c $type
    port make
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# device cells
# The top-plate contact covers 40 % of the unit's width, which keeps the TopMetal1 of the
# A and B columns 6 um apart and cuts their coupling to less than half.
load trim_array_unit
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit ccov 40 doports 0]]
save trim_array_unit

# The generator's default gate contact at w 0.3 sits under 0.18 um from the source and drain
# Metal1, so it is moved out, and the source and drain Metal1 is lengthened to its least area.
load trim_array_switch
sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] {w 0.3 l 0.45 nf 1 m 1 doports 0 gate_to_polycont 0.30}]
rect m1 -0.78 -0.105 -0.265 0.105
rect m1 0.265 -0.105 0.78 0.105
rect m2 -0.115 0.305 0.115 0.95
save trim_array_switch

# common centroid
# Cells pair up through the centre, so each bit of each sub-bank is point-symmetric. Sub-bank 1 (A)
# takes the columns in a_columns and the centre unit for its bit 0. The single bit-0 units of
# sub-banks 2 and 3 share one pair, so only their sum (on B) is centred.
# The grid holds 12 units more than the banks need. The three cells at each corner are dummies,
# which leaves 4 in the A columns and 8 in the B columns, all in point-symmetric pairs.
set centre_row [expr {($rows - 1) / 2}]
set centre_column [expr {($columns - 1) / 2}]

proc is_dummy {row column} {
    global rows columns
    expr {min($row, $rows - 1 - $row) + min($column, $columns - 1 - $column) < 2}
}

proc half_cells {wanted} {
    global rows columns centre_row centre_column pitch
    set cells {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lsearch $wanted $column] >= 0 && ![is_dummy $row $column]} {
                set index [expr {$row * $columns + $column}]
                set mirror [expr {($rows - 1 - $row) * $columns + $columns - 1 - $column}]
                if {$index < $mirror} {
                    set distance [expr {hypot($row - $centre_row, $column - $centre_column)}]
                    lappend cells [list $distance $index $row $column]
                }
            }
        }
    }
    return [lsort -real -index 0 [lsort -integer -index 1 $cells]]
}

proc spread {groups slots} {
    set total [llength $slots]
    set taken [lrepeat [llength $groups] 0]
    set order {}
    for {set step 0} {$step < $total} {incr step} {
        set best -1
        set most -1e9
        for {set group 0} {$group < [llength $groups]} {incr group} {
            set due [expr {[lindex $groups $group end] * ($step + 0.5) / $total - [lindex $taken $group]}]
            if {$due > $most} {
                set most $due
                set best $group
            }
        }
        lset taken $best [expr {[lindex $taken $best] + 1}]
        lappend order [lindex $groups $best]
    }
    return $order
}

proc assign {cells groups} {
    global rows columns bank bit
    foreach cell $cells group [spread $groups $cells] {
        lassign $cell distance index row column
        set mirror_row [expr {$rows - 1 - $row}]
        set mirror_column [expr {$columns - 1 - $column}]
        lassign $group first second part
        set bank($row,$column) $first
        set bank($mirror_row,$mirror_column) $second
        set bit($row,$column) $part
        set bit($mirror_row,$mirror_column) $part
    }
}

set b_columns {}
for {set column 0} {$column < $columns} {incr column} {
    if {[lsearch $a_columns $column] < 0} {lappend b_columns $column}
}
set dummies {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[is_dummy $row $column]} {
            set bit($row,$column) D
            lappend dummies [list $row $column]
        }
    }
}
set bank($centre_row,$centre_column) 1
set bit($centre_row,$centre_column) 0
set pairs [expr {$fixed / 2}]
assign [half_cells $a_columns] [list "1 1 F $pairs" {1 1 4 8} {1 1 3 4} {1 1 2 2} {1 1 1 1}]
assign [half_cells $b_columns] [list "2 2 F $pairs" "3 3 F $pairs" {2 2 4 8} {3 3 4 8} {2 2 3 4} {3 3 3 4} \
    {2 2 2 2} {3 3 2 2} {2 2 1 1} {3 3 1 1} {2 3 0 1}]

proc plate_net {row column} {
    global bank bit
    if {$bit($row,$column) in {F D}} {return VSS}
    return BP$bank($row,$column)_$bit($row,$column)
}

# active cell (row, column) sits at grid (row + 1, column + 1) inside the dummy ring
proc cell_x {column} {global pitch; return [expr {($column + 1) * $pitch}]}
proc cell_y {row} {global pitch; return [expr {($row + 1) * $pitch}]}

load trim_array
box values 0 0 0 0

# units and dummy ring
for {set grid_row 0} {$grid_row <= $rows + 1} {incr grid_row} {
    for {set grid_column 0} {$grid_column <= $columns + 1} {incr grid_column} {
        place trim_array_unit [expr {$grid_column * $pitch}] [expr {$grid_row * $pitch}]
    }
}

set half_plate [expr {$unit / 2.0 + 0.6}]
set half_pad [expr {$unit / 2.0 - 0.2}]
set right [expr {($columns + 1) * $pitch}]
set top [expr {($rows + 1) * $pitch}]

# dummy plates joined into one ring on Metal5 and TopMetal1
foreach {x1 y1 x2 y2} [list 0 0 $right 0  0 $top $right $top  0 0 0 $top  $right 0 $right $top] {
    rect m5 [expr {$x1 - $half_plate}] [expr {$y1 - $half_plate}] [expr {$x2 + $half_plate}] [expr {$y2 + $half_plate}]
    rect m6 [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
}

# corner dummies: top plate out to the ring, bottom plate on its column's VSS track
foreach cell $dummies {
    lassign $cell row column
    set x [cell_x $column]
    set y [cell_y $row]
    if {$row == 0} {
        rect m6 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $y
    } elseif {$row == $rows - 1} {
        rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $top
    } elseif {$column == 0} {
        rect m6 0 [expr {$y - 1.0}] $x [expr {$y + 1.0}]
    } else {
        rect m6 $x [expr {$y - 1.0}] $right [expr {$y + 1.0}]
    }
}

# dummy top plates to their own bottom plates, beside the lower left corner
set tab_x [expr {-$half_plate - 3.0}]
rect m5 $tab_x -1.5 [expr {-$half_plate + 0.1}] 1.5
rect m6 $tab_x -1.0 0 1.0
square via5 [expr {$tab_x + 1.0}] 0 0.62

# bottom plates: one Metal4 track a net under each column
set nets {VSS}
foreach part {0 1 2 3 4} {
    foreach number {1 2 3} {lappend nets BP${number}_$part}
}
set nets [lsort -unique $nets]
set nets [concat VSS [lsearch -all -inline -not $nets VSS]]
set bus_top [expr {-$half_plate - 1.5}]
foreach net $nets {
    set bus_y($net) [expr {$bus_top - $bus_pitch * [lsearch $nets $net]}]
    set bus_left($net) 1e9
    set bus_right($net) -1e9
}

proc reach {net x} {
    global bus_left bus_right
    if {$x < $bus_left($net)} {set bus_left($net) $x}
    if {$x > $bus_right($net)} {set bus_right($net) $x}
}

for {set column 0} {$column < $columns} {incr column} {
    set here {}
    for {set row 0} {$row < $rows} {incr row} {lappend here [plate_net $row $column]}
    set here [lsort -unique $here]
    set here [concat [lsearch -all -inline $here VSS] [lsearch -all -inline -not $here VSS]]
    set x0 [expr {[cell_x $column] - $track_pitch * ([llength $here] - 1) / 2.0}]
    foreach net $here {
        set x [expr {$x0 + $track_pitch * [lsearch $here $net]}]
        set high 0
        for {set row 0} {$row < $rows} {incr row} {
            if {[plate_net $row $column] eq $net} {
                square via4 $x [cell_y $row] 0.29
                set high [cell_y $row]
            }
        }
        # the VSS track also ties the dummy below the column
        if {$net eq "VSS"} {square via4 $x 0 0.29}
        rect m4 [expr {$x - $track_width / 2}] [expr {$bus_y($net) - 0.2}] [expr {$x + $track_width / 2}] [expr {$high + 0.2}]
        square via3 $x $bus_y($net) 0.29
        reach $net $x
    }
}

# switches along the bottom edge
set switch_y [expr {$bus_y([lindex $nets end]) - 3.0}]
set tie_y [expr {$switch_y - $tie_offset}]
set switch 0
foreach number {1 2 3} {
    foreach part {0 1 2 3 4} {
        set x [cell_x $switch]
        set net BP${number}_$part
        place trim_array_switch $x $switch_y
        # drain: Metal2 out to the left of the switch, then up to its bus
        set drop [expr {$x - 1.65}]
        rect m2 [expr {$drop - 0.15}] [expr {$switch_y - 0.145}] [expr {$x - 0.315}] [expr {$switch_y + 0.145}]
        rect m2 [expr {$drop - 0.15}] [expr {$switch_y - 0.145}] [expr {$drop + 0.15}] [expr {$bus_y($net) + 0.2}]
        square via2 $drop $bus_y($net) 0.29
        reach $net $drop
        # source: Metal2 out to the right, then down to the tie row
        rect m2 [expr {$x + 0.315}] [expr {$switch_y - 0.145}] [expr {$x + 1.15}] [expr {$switch_y + 0.145}]
        rect m2 [expr {$x + 0.85}] [expr {$tie_y - 0.2}] [expr {$x + 1.15}] [expr {$switch_y + 0.145}]
        square via1 [expr {$x + 1.0}] $tie_y 0.29
        # gate down to its TRIM line
        set trim_y($part) [expr {$switch_y - 3.0 - $trim_pitch * $part}]
        rect m2 [expr {$x - 0.145}] [expr {$trim_y($part) - 0.2}] [expr {$x + 0.145}] [expr {$switch_y - 0.305}]
        square via2 $x $trim_y($part) 0.29
        incr switch
    }
}
set last_x [cell_x [expr {$switch - 1}]]

# substrate tie row under the switches, and its rail up to the VSS bus
set vss_x [expr {[cell_x 0] - 3.5}]
rect psc [expr {$vss_x - 0.15}] [expr {$tie_y - 0.15}] [expr {$last_x + 1.5}] [expr {$tie_y + 0.15}]
rect psd [expr {$vss_x - 0.22}] [expr {$tie_y - 0.22}] [expr {$last_x + 1.57}] [expr {$tie_y + 0.22}]
rect m1 [expr {$vss_x - 0.2}] [expr {$tie_y - 0.3}] [expr {$last_x + 1.55}] [expr {$tie_y + 0.3}]
square via1 $vss_x $tie_y 0.29
rect m2 [expr {$vss_x - 0.15}] [expr {$tie_y - 0.2}] [expr {$vss_x + 0.15}] [expr {$bus_y(VSS) + 0.2}]
square via2 $vss_x $bus_y(VSS) 0.29
reach VSS $vss_x

# buses
set pin_x -8.0
foreach net $nets {
    set y $bus_y($net)
    set left [expr {$bus_left($net) - 0.2}]
    if {$net eq "VSS"} {
        pin VSS m3 $pin_x [expr {$y - $bus_width / 2}] [expr {$bus_right($net) + 0.2}] [expr {$y + $bus_width / 2}]
    } else {
        rect m3 $left [expr {$y - $bus_width / 2}] [expr {$bus_right($net) + 0.2}] [expr {$y + $bus_width / 2}]
    }
}
foreach part {4 3 2 1 0} {
    set y $trim_y($part)
    pin TRIM$part m3 $pin_x [expr {$y - $bus_width / 2}] [expr {$last_x + 0.2}] [expr {$y + $bus_width / 2}]
}

# top plates: TopMetal1 down each column, TopMetal2 over the dummy ring to the spines
set spine_b [expr {$top + $half_plate + 1.0}]
set spine_a [expr {$spine_b + 6.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [cell_x $column]
    set active {}
    for {set row 0} {$row < $rows} {incr row} {
        if {![is_dummy $row $column]} {lappend active $row}
    }
    set low [cell_y [lindex $active 0]]
    set high [cell_y [lindex $active end]]
    rect m6 [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
    square via6 $x $high 1.9
    if {[lsearch $a_columns $column] >= 0} {
        rect m7 [expr {$x - 1.5}] [expr {$high - 1.5}] [expr {$x + 1.5}] [expr {$spine_a + 3.0}]
    } else {
        rect m7 [expr {$x - 1.5}] [expr {$high - 1.5}] [expr {$x + 1.5}] [expr {$spine_b + 3.0}]
        square via6 $x [expr {$spine_b + 1.5}] 1.9
    }
}
pin B m6 [expr {[cell_x 0] - 1.5}] $spine_b [expr {[cell_x [expr {$columns - 1}]] + 1.5}] [expr {$spine_b + 3.0}]
pin A m7 [expr {[cell_x [lindex $a_columns 0]] - 1.5}] $spine_a [expr {[cell_x [lindex $a_columns end]] + 1.5}] [expr {$spine_a + 3.0}]

# port order of the schematic
set order 1
foreach name {A B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS} {
    port $name index $order
    incr order
}

select top cell
save trim_array
gds write trim_array.gds
quit -noprompt
