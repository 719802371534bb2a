# device sizes: name, W, L (um), devices in series
set sizes {
    M1  10  10 1
    M2  10  10 1
    M3  14  7  1
    M4  14  7  1
    M5  3.2 12 1
    M6  1   10 4
    M7  1   10 4
    M8  3   10 8
    M9  3   10 8
    M10 0.8 41 4
}
# capacitors: name, side of the square (um)
set caps {C8 26 C1 6}

foreach {name w l count} $sizes {
    set W($name) $w
    set L($name) $l
    set N($name) $count
}
foreach {name side} $caps { set S($name) $side }

# each pair of stacks shares two cross-coupled rows, one half of each stack a row
foreach {a b} {M6 M7 M8 M9} {
    if {$W($a) != $W($b) || $L($a) != $L($b) || $N($a) != $N($b)} {
        error "$a and $b share their rows, so their sizes and counts must be equal"
    }
}
foreach name {M6 M8 M10} {
    if {$N($name) % 2} { error "$name is split into two rows, so its count must be even" }
}

# spacings
set gap 0.8
set pgap 1.0
set ring_clear 0.7
set well_gap 2.0
set track 0.6
set rail_clear 0.6

# device cells go to a folder of their own, emptied first, because Magic would
# load a stale cell of the same name from disk instead of drawing it again
file delete -force build/layout/ccii_cells
file mkdir build/layout/ccii_cells
cd build/layout/ccii_cells

# drawing primitives, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc hwire {layer x1 x2 y {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# vias are painted last, so that no later metal covers a cut
set vias {}
proc via {x y from to} {
    global vias
    for {set k $from} {$k < $to} {incr k} { lappend vias $x $y $k }
}
proc paint_vias {} {
    global vias
    foreach {x y k} $vias {
        set lower [expr {$k == 1 ? "m1" : "m$k"}]
        set upper m[expr {$k + 1}]
        if {$k == 5} {
            rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
            rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            continue
        }
        foreach layer [list $lower $upper] {
            if {$layer eq "m1"} {
                rect m1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
            } elseif {$layer eq "m2"} {
                rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            } elseif {$layer eq "m3" || $layer eq "m5"} {
                rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
            } else {
                rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            }
        }
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# metal2 legs and metal3 tracks
set legs {}
proc leg {net x y1 y2} {
    global legs
    vwire m2 $x $y1 $y2
    lappend legs $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]
}
proc drop {net x y track_y} {
    leg $net $x $y $track_y
    via $x $track_y 2 3
}
proc check_legs {} {
    global legs
    set clash 0
    set count [expr {[llength $legs] / 4}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $legs [expr {4 * $i}] [expr {4 * $i + 3}]] n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lrange $legs [expr {4 * $j}] [expr {4 * $j + 3}]] n2 x2 a2 b2
            set dx [expr {abs($x1 - $x2)}]
            if {$dx >= 0.55} continue
            # legs of one net may lie on one line, but not beside each other
            if {$n1 eq $n2} {
                set bad [expr {$dx > 0.001 && $a1 < $b2 + 0.5 && $a2 < $b1 + 0.5}]
            } else {
                set bad [expr {$a1 < $b2 && $a2 < $b1}]
            }
            if {$bad} {
                puts "leg clash: $n1 at $x1 and $n2 at $x2"
                set clash 1
            }
        }
    }
    return $clash
}

# one device cell per kind, from the kit's generator
proc device {kind w l nf gate} {
    set cell [string map {. p} "ccii_${kind}_${w}_${l}_${nf}${gate}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        set top [expr {$gate eq "t"}]
        sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
            [list w $w l $l nf $nf topc $top botc [expr {1 - $top}] \
                 viagate 0 doports 0]]
        save $cell
    }
    return $cell
}

# placed device: centre, columns, finger centres, diffusion and gate row
proc place {kind w l nf gate x y} {
    set cell [device $kind $w $l $nf $gate]
    load ccii_top -silent
    getcell $cell child 0 0 parent ${x}um ${y}um
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set h [expr {($w + 0.55) / 2.0}]
    set sign [expr {$gate eq "t" ? 1 : -1}]
    set diffusion [expr {$y - $sign * 0.095}]
    set gate_y [expr {$y + $sign * ($h - 0.15)}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    # the kit's contact pads of a narrow device are below the minimum metal area
    set edge [expr {$diffusion + $sign * ($w / 2.0 - 0.07)}]
    foreach c $columns {
        rect m1 [expr {$c - 0.15}] $edge [expr {$c + 0.15}] [expr {$edge - $sign * 0.34}]
        rect m2 [expr {$c - 0.1}] [expr {$diffusion - 0.37}] [expr {$c + 0.1}] [expr {$diffusion + 0.37}]
    }
    # join the finger gates on metal1
    if {$nf > 1} {
        rect m1 [expr {[lindex $fingers 0] - $l / 2.0 + 0.06}] [expr {$gate_y - 0.105}] \
            [expr {[lindex $fingers end] + $l / 2.0 - 0.06}] [expr {$gate_y + 0.105}]
    }
    return [dict create x $x y $y columns $columns fingers $fingers \
        bottom [expr {$diffusion - $w / 2.0}] top [expr {$diffusion + $w / 2.0}] \
        gate $gate_y left [expr {$x - $half}] right [expr {$x + $half}]]
}

proc column {device end} {
    set columns [dict get $device columns]
    return [expr {$end eq "left" ? [lindex $columns 0] : [lindex $columns end]}]
}
proc pad_y {device} {
    return [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]
}

# gate contact with a via to metal2 above the first finger
proc gate_via {device} {
    set x [lindex [dict get $device fingers] 0]
    set y [dict get $device gate]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
    via $x $y 1 2
    return $x
}

# column metal1 stretched to a rail
proc to_rail {device end rail_y} {
    set x [column $device $end]
    set y [expr {$rail_y > [dict get $device y] ? [dict get $device top] : [dict get $device bottom]}]
    vwire m1 $x [expr {$y + ($rail_y > $y ? -0.1 : 0.1)}] $rail_y 0.3
}

# dummy with drain, source and gate on its rail
proc dummy {device rail_y} {
    set x1 [expr {[dict get $device left] + 0.15}]
    set x2 [expr {[dict get $device right] - 0.15}]
    set g [dict get $device gate]
    set up [expr {$rail_y > $g}]
    set inner [expr {$up ? [dict get $device top] - 0.1 : [dict get $device bottom] + 0.1}]
    rect m1 [expr {$x1 - 0.15}] $inner [expr {$x1 + 0.15}] $g
    rect m1 [expr {$x2 - 0.15}] $inner [expr {$x2 + 0.15}] $g
    set edge [expr {$up ? $g - 0.105 : $g + 0.105}]
    rect m1 [expr {$x1 - 0.15}] $edge [expr {$x2 + 0.15}] $rail_y
}

# substrate tie row
proc tap_rail {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

load ccii_top -silent

# nmos rows: two stacks in halves, cross-coupled, dummies at the ends
proc row_slots {first second} {
    global L N gap
    set half1 [expr {$N($first) / 2}]
    set half2 [expr {$N($second) / 2}]
    set widths [list \
        [expr {$L($first) + 0.68}] \
        [expr {$half1 * ($L($first) + 0.38) + 0.3}] \
        [expr {$half2 * ($L($second) + 0.38) + 0.3}] \
        [expr {$L($first) + 0.68}]]
    set x 0.0
    set centres {}
    foreach width $widths {
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return [list $centres [expr {$x - $gap}]]
}

lassign [row_slots M8 M9] sink_x sink_width
lassign [row_slots M7 M6] mirror_x mirror_width
set bias_x [expr {$mirror_width + $well_gap + ($N(M10) / 2 * ($L(M10) + 0.38) + 0.3) / 2.0}]

# rows from the bottom up
set h_sink [expr {($W(M8) + 0.55) / 2.0}]
set h_mirror [expr {(max($W(M6), $W(M10)) + 0.55) / 2.0}]

set rail0 0.2
set y_s2 [expr {$rail0 + 0.2 + $rail_clear + $h_sink}]
set ch_s_low [expr {$y_s2 + $h_sink + 0.5}]
set ch_s_high [expr {$ch_s_low + $track}]
set y_s1 [expr {$ch_s_high + 0.5 + $h_sink}]
set vbn_y [expr {$y_s1 + $h_sink + 0.5}]
set stub_y [expr {$vbn_y + $track}]
set rail1 [expr {$stub_y + 0.6}]
set y_m2 [expr {$rail1 + 0.2 + $rail_clear + $h_mirror}]
set ch_m_low [expr {$y_m2 + $h_mirror + 0.5}]
set ch_m_high [expr {$ch_m_low + $track}]
set y_m1 [expr {$ch_m_high + 0.5 + $h_mirror}]
set rail2 [expr {$y_m1 + $h_mirror + 0.5}]
set ch_p {}
set y [expr {$rail2 + 0.2 + 0.6}]
foreach net {N2 N1 VBP XD Z} {
    dict set ch_p $net $y
    set y [expr {$y + $track}]
}
set ring_bottom [expr {$y + 0.4}]

set nmos_right [expr {max($sink_width, $bias_x + ($N(M10) / 2 * ($L(M10) + 0.38) + 0.3) / 2.0)}]
foreach rail [list $rail0 $rail1 $rail2] { tap_rail 0 $nmos_right $rail }
rect m1 -0.75 [expr {$rail0 - 0.2}] -0.45 [expr {$rail2 + 0.2}]
foreach rail [list $rail0 $rail1 $rail2] { rect m1 -0.75 [expr {$rail - 0.2}] 0 [expr {$rail + 0.2}] }

# sinks: M8 to XD, M9 to Z
set half8 [expr {$N(M8) / 2}]
set half9 [expr {$N(M9) / 2}]
set s1 [list \
    [place nmos $W(M8) $L(M8) 1 t [lindex $sink_x 0] $y_s1] \
    [place nmos $W(M8) $L(M8) $half8 t [lindex $sink_x 1] $y_s1] \
    [place nmos $W(M9) $L(M9) $half9 t [lindex $sink_x 2] $y_s1] \
    [place nmos $W(M8) $L(M8) 1 t [lindex $sink_x 3] $y_s1]]
set s2 [list \
    [place nmos $W(M8) $L(M8) 1 b [lindex $sink_x 0] $y_s2] \
    [place nmos $W(M9) $L(M9) $half9 t [lindex $sink_x 1] $y_s2] \
    [place nmos $W(M8) $L(M8) $half8 t [lindex $sink_x 2] $y_s2] \
    [place nmos $W(M8) $L(M8) 1 b [lindex $sink_x 3] $y_s2]]

foreach d [list [lindex $s1 0] [lindex $s1 3]] { dummy $d $rail1 }
foreach d [list [lindex $s2 0] [lindex $s2 3]] { dummy $d $rail0 }
to_rail [lindex $s2 1] left $rail0
to_rail [lindex $s2 2] right $rail0

# cross-over of the two stacks between the rows
proc cross_over {upper lower first second high low} {
    set a1 [lindex $upper 1]
    set b1 [lindex $upper 2]
    set a2 [lindex $lower 2]
    set b2 [lindex $lower 1]
    drop $first [column $a1 right] [pad_y $a1] $high
    drop $first [column $a2 left] [pad_y $a2] $high
    hwire m3 [column $a1 right] [column $a2 left] $high
    drop $second [column $b1 right] [pad_y $b1] $low
    drop $second [column $b2 right] [pad_y $b2] $low
    hwire m3 [column $b2 right] [column $b1 right] $low
}
cross_over $s1 $s2 M8_mid M9_mid $ch_s_high $ch_s_low
set a1 [lindex $s1 1]
set b1 [lindex $s1 2]

# sink gates up to VBN
set vbn_x {}
foreach i {1 2} {
    set x [gate_via [lindex $s2 $i]]
    gate_via [lindex $s1 $i]
    drop VBN $x [dict get [lindex $s2 $i] gate] $vbn_y
    lappend vbn_x $x
}

# sink drains on metal4 trunks
set xd_x [column $a1 left]
set z_x [column $b1 left]
foreach {net x d} [list XD $xd_x $a1 Z $z_x $b1] {
    leg $net $x [pad_y $d] $stub_y
    via $x $stub_y 2 4
}

# mirror and replica sink rows
set half7 [expr {$N(M7) / 2}]
set half6 [expr {$N(M6) / 2}]
set half10 [expr {$N(M10) / 2}]
set m1row [list \
    [place nmos $W(M7) $L(M7) 1 t [lindex $mirror_x 0] $y_m1] \
    [place nmos $W(M7) $L(M7) $half7 t [lindex $mirror_x 1] $y_m1] \
    [place nmos $W(M6) $L(M6) $half6 t [lindex $mirror_x 2] $y_m1] \
    [place nmos $W(M7) $L(M7) 1 t [lindex $mirror_x 3] $y_m1] \
    [place nmos $W(M10) $L(M10) $half10 t $bias_x $y_m1]]
set m2row [list \
    [place nmos $W(M7) $L(M7) 1 b [lindex $mirror_x 0] $y_m2] \
    [place nmos $W(M6) $L(M6) $half6 t [lindex $mirror_x 1] $y_m2] \
    [place nmos $W(M7) $L(M7) $half7 t [lindex $mirror_x 2] $y_m2] \
    [place nmos $W(M7) $L(M7) 1 b [lindex $mirror_x 3] $y_m2] \
    [place nmos $W(M10) $L(M10) $half10 t $bias_x $y_m2]]

foreach d [list [lindex $m1row 0] [lindex $m1row 3]] { dummy $d $rail2 }
foreach d [list [lindex $m2row 0] [lindex $m2row 3]] { dummy $d $rail1 }
to_rail [lindex $m2row 1] left $rail1
to_rail [lindex $m2row 2] right $rail1
to_rail [lindex $m2row 4] left $rail1

cross_over $m1row $m2row M7_mid M6_mid $ch_m_high $ch_m_low

set r1 [lindex $m1row 4]
set r2 [lindex $m2row 4]
leg M10_mid [column $r1 right] [pad_y $r1] [pad_y $r2]

# mirror gates up to N2, replica sink gates down to VBN
foreach i {1 2} {
    set x [gate_via [lindex $m2row $i]]
    gate_via [lindex $m1row $i]
    drop N2 $x [dict get [lindex $m2row $i] gate] [dict get $ch_p N2]
}
set x [gate_via $r1]
gate_via $r2
drop VBN $x [dict get $r1 gate] $vbn_y
lappend vbn_x $x
hwire m3 [expr {[lindex $vbn_x 0] - 0.15}] [expr {$x + 0.15}] $vbn_y

set n1_from_mirror [column [lindex $m1row 1] left]
set n2_from_mirror [column [lindex $m1row 2] left]
set vbp_from_replica [column $r1 left]
drop N1 $n1_from_mirror [pad_y [lindex $m1row 1]] [dict get $ch_p N1]
drop N2 $n2_from_mirror [pad_y [lindex $m1row 2]] [dict get $ch_p N2]
drop VBP $vbp_from_replica [pad_y $r1] [dict get $ch_p VBP]
foreach {net x} [list XD $xd_x Z $z_x] {
    vwire m4 $x $stub_y [dict get $ch_p $net] 0.3
    via $x [dict get $ch_p $net] 3 4
}

# pmos wells: Y holds M1 and M5, X holds M2, M3 and M4; each ring is as tall as its widest
# device, so that the Y well on the filter's node B is no larger than it must be
proc ring_height {names} {
    global W ring_clear
    set widest 0
    foreach name $names { set widest [expr {max($widest, $W($name))}] }
    return [expr {$widest + 0.55 + 2 * $ring_clear + 0.3}]
}
proc well_width {names} {
    global L pgap ring_clear
    set total [expr {-$pgap}]
    foreach name $names { set total [expr {$total + $L($name) + 0.68 + $pgap}] }
    return [expr {$total + 2 * $ring_clear + 0.3}]
}
set well_groups {Y {M1 M5} X {M2 M3 M4}}

# drain and gate columns of the pmos row when it starts at x0
proc pmos_legs {x0} {
    global L pgap ring_clear well_groups well_gap
    set xs {}
    set x $x0
    foreach {well names} $well_groups {
        set xd [expr {$x + 0.15 + $ring_clear}]
        foreach name $names {
            set centre [expr {$xd + ($L($name) + 0.68) / 2.0}]
            lappend xs [expr {$centre - $L($name) / 2.0 - 0.19}] $centre
            set xd [expr {$xd + $L($name) + 0.68 + $pgap}]
        }
        set x [expr {$x + [well_width $names] + 0.92 + $well_gap}]
    }
    return $xs
}

# the row moves right until no drain or gate leg lands beside a leg from below
set low_track [expr {[tcl::mathfunc::min {*}[dict values $ch_p]] - 0.3}]
set x0 0.46
for {set step 0} {$step < 20} {incr step} {
    set free 1
    foreach px [pmos_legs $x0] {
        foreach {net x y1 y2} $legs {
            if {$y2 >= $low_track && abs($px - $x) < 0.55} { set free 0 }
        }
    }
    if {$free} break
    set x0 [expr {$x0 + 0.6}]
}
if {!$free} { error "no place for the pmos row clear of the nmos legs" }

set wells {}
set x $x0
foreach {well names} $well_groups {
    set ring_w [well_width $names]
    set ring_h [ring_height $names]
    set centre [expr {$x + $ring_w / 2.0}]
    set y_ring [expr {$ring_bottom + $ring_h / 2.0}]
    load ring_$well -silent
    box values 0 0 0 0
    sg13g2::guard_ring $ring_w $ring_h [dict merge $sg13g2::ruleset \
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0.31}]
    save ring_$well
    load ccii_top -silent
    getcell ring_$well child 0 0 parent ${centre}um ${y_ring}um
    rect nwell [expr {$centre - $ring_w / 2.0 - 0.46}] [expr {$y_ring - $ring_h / 2.0 - 0.46}] \
        [expr {$centre + $ring_w / 2.0 + 0.46}] [expr {$y_ring + $ring_h / 2.0 + 0.46}]
    dict set wells $well [list $centre $ring_w $y_ring $ring_h]
    set xd [expr {$x + 0.15 + $ring_clear}]
    foreach name $names {
        set w $W($name)
        set yd [expr {$ring_bottom + 0.15 + $ring_clear + ($w + 0.55) / 2.0}]
        set p($name) [place pmos $w $L($name) 1 b [expr {$xd + ($L($name) + 0.68) / 2.0}] $yd]
        set xd [expr {$xd + $L($name) + 0.68 + $pgap}]
    }
    set x [expr {$centre + $ring_w / 2.0 + 0.46 + $well_gap + 0.46}]
}
set tallest 0
foreach {well names} $well_groups { set tallest [expr {max($tallest, [ring_height $names])}] }
set vdd_y [expr {$ring_bottom + $tallest + 0.8}]

# pmos terminals: sources up to VDD, drains and gates down to the channel
set pmos_nets {M1 {N1 VBP} M2 {N2 VBP} M3 {XD N1} M4 {Z N1} M5 {VBP VBP}}
foreach {name nets} $pmos_nets {
    set d $p($name)
    lassign $nets drain gate
    drop VDD [column $d right] [pad_y $d] $vdd_y
    drop $drain [column $d left] [pad_y $d] [dict get $ch_p $drain]
    set x [gate_via $d]
    drop $gate $x [dict get $d gate] [dict get $ch_p $gate]
}

# C1 beside the X well, C8 over the right end of the nmos rows
lassign [dict get $wells X] x_centre x_width x_ring_y x_ring_h
set x_ring_right [expr {$x_centre + $x_width / 2.0}]
set plate(C1) [list [expr {$x_ring_right + 0.46 + 1.5}] $ring_bottom]
set c8_left [expr {max($x_ring_right + 0.46 + 1.5 + $S(C1) + 1.2 + 4.0, $nmos_right + 0.75 - $S(C8) - 1.2)}]
set plate(C8) [list $c8_left [expr {$rail0 - 0.2}]]
foreach name {C1 C8} {
    set side $S($name)
    load cap_$name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    save cap_$name
    load ccii_top -silent
    lassign $plate($name) left bottom
    set cx($name) [expr {$left + $side / 2.0 + 0.6}]
    set cy($name) [expr {$bottom + $side / 2.0 + 0.6}]
    getcell cap_$name child 0 0 parent $cx($name)um $cy($name)um
}

# top plates on TopMetal1 out of the plate, then metal4 down to the channel
set x [expr {$cx(C1) - $S(C1) / 2.0 + 1.5}]
set y [expr {$ring_bottom - 1.6}]
rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$ring_bottom + 1.6}]
set top_plate(N1) [list $x $y]
set x [expr {$c8_left - 2.0}]
set y [expr {min($ring_bottom + 1.0, $cy(C8) + $S(C8) / 2.0 - 1.2)}]
rect m6 $x [expr {$y - 1.0}] [expr {$c8_left + 1.6}] [expr {$y + 1.0}]
set top_plate(VBP) [list $x $y]
foreach net {N1 VBP} {
    lassign $top_plate($net) x y
    via $x $y 5 6
    via $x $y 4 5
    vwire m4 $x [dict get $ch_p $net] $y 0.3
    via $x [dict get $ch_p $net] 3 4
    set cap_x($net) $x
}

# C1 bottom plate to the X ring, C8 bottom plate up to VDD
set y_tab [expr {$ring_bottom + min($x_ring_h, $S(C1)) / 2.0}]
hwire m5 $x_ring_right [expr {$cx(C1) - $S(C1) / 2.0}] $y_tab 0.8
via $x_ring_right $y_tab 1 5
vwire m2 $x_ring_right [expr {$y_tab - 0.4}] [expr {$y_tab + 0.4}]
rect m1 [expr {$x_ring_right - 0.15}] [expr {$y_tab - 0.2}] [expr {$x_ring_right + 0.15}] [expr {$y_tab + 0.2}]
set x_vdd [expr {$c8_left + 1.0}]
vwire m5 $x_vdd [expr {$cy(C8) + $S(C8) / 2.0}] [expr {$vdd_y + 0.4}] 0.8
via $x_vdd $vdd_y 3 5

# channel tracks
set track_x {}
foreach {net x y1 y2} $legs {
    if {[dict exists $ch_p $net]} { dict lappend track_x $net $x }
}
dict lappend track_x XD $xd_x
dict lappend track_x Z $z_x
dict lappend track_x N1 $cap_x(N1)
dict lappend track_x VBP $cap_x(VBP)
dict for {net xs} $track_x {
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [dict get $ch_p $net]
}
set vdd_xs {}
foreach {net x y1 y2} $legs { if {$net eq "VDD"} { lappend vdd_xs $x } }
hwire m3 [expr {[tcl::mathfunc::min {*}$vdd_xs] - 0.15}] [expr {$x_vdd + 0.15}] $vdd_y

paint_vias
if {[check_legs]} { error "metal2 legs overlap or crowd each other" }

# flatten and label the pins
flatten -nolabels ccii
load ccii -silent
proc pin {name layer x y index} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
}
lassign [dict get $wells Y] y_centre y_width y_ring_y
pin Y m1 [expr {$y_centre - $y_width / 2.0}] $y_ring_y 1
pin X m1 $x_ring_right $x_ring_y 2
pin XD m3 $xd_x [dict get $ch_p XD] 3
pin Z m3 $z_x [dict get $ch_p Z] 4
pin VBN m3 [lindex $vbn_x 0] $vbn_y 5
pin VDD m3 [lindex $vdd_xs 0] $vdd_y 6
pin VSS m1 -0.6 $rail0 7

select top cell
puts "ccii size [box width] x [box height]"
cd ..
save ccii
gds write ccii
quit -noprompt
