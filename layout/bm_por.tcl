# bm_por layout: kit device generators, wires drawn here, written to build/layout/bm_por.gds

file mkdir build/layout
load bm_por -force
snap internal
drc off

# drawing procedures, all coordinates in um
source layout/draw.tcl

proc place {name gen cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[u $cy] - ($y1 + $y2) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# supply: metal3 straps on the right edge, metal1 rails across the block
set top 119.4
set vss_x 110.0
set vdd_x 111.2
vwire metal3 $vss_x 0 $top 0.8
vwire metal3 $vdd_x 0 $top 0.8

proc vss_rail {x1 y1 y2} {
    global vss_x
    rect metal1 $x1 $y1 [expr {$vss_x + 0.13}] $y2
    via12 $vss_x [expr {($y1 + $y2) / 2.0}]
}

proc vdd_rail {x1 y1 y2} {
    global vdd_x
    rect metal1 $x1 $y1 [expr {$vdd_x + 0.13}] $y2
    via12 $vdd_x [expr {($y1 + $y2) / 2.0}]
}

# bottom vdd rail under the resistor row, vss shield rail under the logic
vdd_rail 0.37 0.4 1.4
set shield_y 107.0
vss_rail 0.37 $shield_y [expr {$shield_y + 1.0}]

# resistor row: 80 bars of res_high_po_0p35 side by side, bottoms aligned
# Position p (0 to 54) is the tap divider, xrt1 on the positions listed and xrt2 on the rest;
# the xrt1 positions are symmetric about position 27, so both devices have their centroid there.
# xrd follows on bars 56 to 78, and bars 0 and 79 are dummies.
set res_left 1.5
set res_pitch 1.0
set res_bottom 3.0
set unit_length 96
set xrt1_positions {1 5 9 12 16 20 23 27 31 34 38 42 45 49 53}
set xrt2_positions {}
for {set p 54} {$p >= 0} {incr p -1} {
    if {[lsearch $xrt1_positions $p] < 0} { lappend xrt2_positions $p }
}

proc bar_x {i} {
    global res_left res_pitch
    return [expr {$res_left + $res_pitch * $i}]
}
proc position_x {p} { return [bar_x [expr {$p + 1}]] }

proc bar {name i l} {
    global res_bottom
    place $name sky130_fd_pr__res_high_po_0p35 [bar_x $i] [expr {$res_bottom + ($l + 4.56) / 2.0}] l $l guard 0
}

# The xrt2 bar at position 0 and the last xrd bar are shorter, so the totals stay 3830 and 2200;
# each dummy takes the length of the bar beside it, so the implant outline has no notch.
bar xrdummy_left 0 86
set k 1
foreach p $xrt1_positions {
    bar "xrt1_$k" [expr {$p + 1}] $unit_length
    incr k
}
set k 1
foreach p $xrt2_positions {
    bar "xrt2_$k" [expr {$p + 1}] [expr {$p == 0 ? 86 : $unit_length}]
    incr k
}
for {set k 1} {$k <= 23} {incr k} {
    bar "xrd_$k" [expr {55 + $k}] [expr {$k == 23 ? 88 : $unit_length}]
}
bar xrdummy_right 79 88

# bar ends: pad centres, and the metal1 strap level just outside the pads
set pad_bottom [expr {$res_bottom + 1.28}]
set pad_top [expr {$res_bottom + $unit_length + 4.56 - 1.28}]
set strap_bottom [expr {$res_bottom - 0.35}]
set strap_top [expr {$res_bottom + $unit_length + 4.56 + 0.35}]

# metal1 strap between two bars at one end, passing outside any bar between them
proc strap {x1 x2 end} {
    global pad_bottom pad_top strap_bottom strap_top
    if {$end eq "bottom"} {
        hwire metal1 [expr {$x1 - 0.125}] [expr {$x2 + 0.125}] $strap_bottom
        foreach x [list $x1 $x2] { vwire metal1 $x [expr {$strap_bottom - 0.15}] [expr {$pad_bottom - 0.7}] 0.25 }
    } else {
        hwire metal1 [expr {$x1 - 0.125}] [expr {$x2 + 0.125}] $strap_top
        foreach x [list $x1 $x2] { vwire metal1 $x [expr {$pad_top + 0.7}] [expr {$strap_top + 0.15}] 0.25 }
    }
}

# metal2 jumper between two bar pads
proc jumper {x1 x2 end} {
    global pad_bottom pad_top
    set y [expr {$end eq "bottom" ? $pad_bottom : $pad_top}]
    via1 $x1 $y
    via1 $x2 $y
    hwire metal2 $x1 $x2 $y
}

# xrt1 from vdd at the bottom of its first bar to tap at the top of its last, in metal2
# jumpers over the xrt2 bars between; links alternate top and bottom
for {set k 0} {$k < 14} {incr k} {
    set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
    jumper [position_x [lindex $xrt1_positions $k]] [position_x [lindex $xrt1_positions [expr {$k + 1}]]] $end
}
set vdd_bar_x [position_x [lindex $xrt1_positions 0]]
via1 $vdd_bar_x $pad_bottom
vwire metal2 $vdd_bar_x 0.9 $pad_bottom
via1 $vdd_bar_x 0.9

# xrt2 from tap at the top of position 54 to vss at the top of position 0, metal1 straps
for {set k 0} {$k < 39} {incr k} {
    set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
    strap [position_x [lindex $xrt2_positions [expr {$k + 1}]]] [position_x [lindex $xrt2_positions $k]] $end
}
strap [position_x 53] [position_x 54] top
set vss_bar_x [position_x 0]
vwire metal1 $vss_bar_x [expr {$res_bottom + 86 + 4.56 - 1.9}] [expr {$shield_y + 0.5}] 0.25

# xrd from vdd at the bottom of bar 56 to vd at the top of bar 78
for {set k 0} {$k < 22} {incr k} {
    set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
    strap [bar_x [expr {56 + $k}]] [bar_x [expr {57 + $k}]] $end
}
vwire metal1 [bar_x 56] 0.9 [expr {$pad_bottom - 0.7}] 0.25

# dummies: a strap outside each joins its two ends and runs up to the vss shield rail
foreach {i offset l} {0 -1.0 86 79 1.0 88} {
    set x [bar_x $i]
    set sx [expr {$x + $offset}]
    set yt [expr {$res_bottom + $l + 4.56 - 1.28}]
    vwire metal1 $sx [expr {$pad_bottom - 0.15}] [expr {$shield_y + 0.5}] 0.26
    hwire metal1 $x $sx $pad_bottom
    hwire metal1 $x $sx $yt
}

# comparison stacks: one column of nfet_01v8 0.5/20, all in one orientation
# The tap stack (c) and the diode-fed stack (m) sit on slots 1, 3, 8, 10 and 2, 4, 7, 9, the
# diode (d) on 5 and 6, so all three have their centroid at slot 5.5. Slots 0 and 11 are dummies.
set stack_x 97.0
set stack_y 75.0
set stack_pitch 2.4
proc slot {s} {
    global stack_y stack_pitch
    return [expr {$stack_y + $stack_pitch * $s}]
}
proc stripe_y {s} { return [expr {[slot $s] - 0.165}] }
set stripe_left [expr {$stack_x - 10.145}]
set stripe_right [expr {$stack_x + 10.145}]

# metal2 tracks beside the column, and the two gate lines over it
set side [dict create \
    mc2 [expr {$stack_x - 11.0}] mm2 [expr {$stack_x - 11.8}] pm [expr {$stack_x - 12.6}] level [expr {$stack_x - 13.4}] \
    mc1 [expr {$stack_x + 11.0}] md1 [expr {$stack_x + 11.0}] mc3 [expr {$stack_x + 11.0}] \
    mm1 [expr {$stack_x + 11.8}] mm3 [expr {$stack_x + 11.8}]]
set vd_line [expr {$stack_x - 3.0}]
set tap_line [expr {$stack_x + 3.0}]

# slot, name, gate, left stripe, right stripe
set stack {
    1  xmc1 tap  pm    mc1
    2  xmm1 vd   level mm1
    3  xmc2 tap  mc2   mc1
    4  xmm2 vd   mm2   mm1
    5  xmd1 vd   vd    md1
    6  xmd2 vd   vss   md1
    7  xmm3 vd   mm2   mm3
    8  xmc3 tap  mc2   mc3
    9  xmm4 vd   vss   mm3
    10 xmc4 tap  vss   mc3
}

# ptap rails under every slot and above the top one, to the vss strap
for {set s 0} {$s <= 12} {incr s} {
    set y [slot $s]
    rect psubstratepdiff [expr {$stack_x - 10.5}] [expr {$y - 1.34}] [expr {$stack_x + 10.5}] [expr {$y - 0.73}]
    rect psubstratepcontact [expr {$stack_x - 10.37}] [expr {$y - 1.21}] [expr {$stack_x + 10.37}] [expr {$y - 0.86}]
    rect locali [expr {$stack_x - 10.47}] [expr {$y - 1.21}] [expr {$stack_x + 10.47}] [expr {$y - 0.86}]
    rect viali [expr {$stack_x - 10.37}] [expr {$y - 1.21}] [expr {$stack_x + 10.37}] [expr {$y - 0.86}]
    vss_rail [expr {$stack_x - 10.6}] [expr {$y - 1.31}] [expr {$y - 0.76}]
}

proc stack_unit {name s} {
    global stack_x
    place $name sky130_fd_pr__nfet_01v8 $stack_x [slot $s] w 0.5 l 20 nf 1 guard 0 topc 1 botc 0
}

# stripe to the rail under it
proc to_rail {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 1.0}] [expr {$x + 0.115}] [expr {$y - 0.3}]
}

foreach s {0 11} {
    set y [slot $s]
    stack_unit "xmdummy_$s" $s
    to_rail $stripe_left $y
    to_rail $stripe_right $y
    rect metal1 [expr {$stack_x + 9.9}] $y [expr {$stack_x + 10.26}] [expr {$y + 0.475}]
}

foreach {s name gate left right} $stack {
    set y [slot $s]
    set ys [stripe_y $s]
    stack_unit $name $s
    via1h [expr {$gate eq "tap" ? $tap_line : $vd_line}] [expr {$y + 0.36}]
    if {$left eq "vss"} {
        to_rail $stripe_left $y
    } elseif {$left eq "vd"} {
        hwire metal1 [expr {$stripe_left - 0.1}] $vd_line $ys
        via1 $vd_line $ys
    } else {
        hwire metal1 [dict get $side $left] [expr {$stripe_left + 0.1}] $ys
        via1 [dict get $side $left] $ys
    }
    hwire metal1 [expr {$stripe_right - 0.1}] [dict get $side $right] $ys
    via1 [dict get $side $right] $ys
}

# inner nodes of the stacks
foreach {net s1 s2} {mc1 1 3  mm1 2 4  mc2 3 8  mm2 4 7  md1 5 6  mm3 7 9  mc3 8 10} {
    vwire metal2 [dict get $side $net] [stripe_y $s1] [stripe_y $s2]
}

# mirror: pfet_01v8_lvt 6/12 column with a dummy at each end, one nwell, ntap rails
set mirror_x $stack_x
set mirror_y 43.0
set mirror_pitch 8.0
proc mirror_row {m} {
    global mirror_y mirror_pitch
    return [expr {$mirror_y + $mirror_pitch * $m}]
}
rect nwell [expr {$mirror_x - 7.0}] [expr {[mirror_row 0] - 4.5}] [expr {$mirror_x + 7.0}] [expr {[mirror_row 4] - 3.0}]
for {set m 0} {$m <= 4} {incr m} {
    set y [mirror_row $m]
    rect nsubstratendiff [expr {$mirror_x - 6.6}] [expr {$y - 4.03}] [expr {$mirror_x + 6.6}] [expr {$y - 3.42}]
    rect nsubstratencontact [expr {$mirror_x - 6.47}] [expr {$y - 3.9}] [expr {$mirror_x + 6.47}] [expr {$y - 3.55}]
    rect locali [expr {$mirror_x - 6.57}] [expr {$y - 3.9}] [expr {$mirror_x + 6.57}] [expr {$y - 3.55}]
    rect viali [expr {$mirror_x - 6.47}] [expr {$y - 3.9}] [expr {$mirror_x + 6.47}] [expr {$y - 3.55}]
    vdd_rail [expr {$mirror_x - 6.6}] [expr {$y - 4.0}] [expr {$y - 3.45}]
}

set mirror_left [expr {$mirror_x - 6.145}]
set mirror_right [expr {$mirror_x + 6.145}]
proc mirror_unit {name m} {
    global mirror_x mirror_right
    set y [mirror_row $m]
    place $name sky130_fd_pr__pfet_01v8_lvt $mirror_x $y w 6 l 12 nf 1 guard 0 topc 1 botc 0
    # source (right) to the rail under it
    rect metal1 [expr {$mirror_right - 0.115}] [expr {$y - 3.75}] [expr {$mirror_right + 0.115}] [expr {$y - 3.0}]
}

foreach m {0 3} {
    set y [mirror_row $m]
    mirror_unit "xpdummy_$m" $m
    rect metal1 [expr {$mirror_left - 0.115}] [expr {$y - 3.75}] [expr {$mirror_left + 0.115}] [expr {$y - 3.0}]
    rect metal1 [expr {$mirror_right - 0.36}] [expr {$y + 2.8}] [expr {$mirror_right + 0.115}] [expr {$y + 3.338}]
}

# xp1 diode-connected on pm, xp2 onto level; gates joined by metal2 at the centre
mirror_unit xp1 1
mirror_unit xp2 2
set xp1_y [mirror_row 1]
set xp2_y [mirror_row 2]
rect metal1 [expr {$mirror_left - 0.115}] [expr {$xp1_y + 2.8}] [expr {$mirror_left + 0.36}] [expr {$xp1_y + 3.338}]
via1h $mirror_x [expr {$xp1_y + 3.22}]
via1h $mirror_x [expr {$xp2_y + 3.22}]
vwire metal2 $mirror_x [expr {$xp1_y + 3.22}] [expr {$xp2_y + 3.22}]

# pm: xmc1 drain down to xp1
set pm_x [dict get $side pm]
hwire metal1 $pm_x [expr {$mirror_left + 0.1}] [expr {$xp1_y - 0.1}]
via1 $pm_x [expr {$xp1_y - 0.1}]
vwire metal2 $pm_x [expr {$xp1_y - 0.1}] [stripe_y 1]

# logic band over the shield rail: nfets on it, channel tracks, pfets under the top vdd rail
set nrow [expr {$shield_y + 1.6}]
set prow [expr {$shield_y + 8.6}]
foreach {nets dy} {{sn1 tn1} 4.4 dly 5.0 {low hold} 5.6 {level por_ok} 6.2 {sp1 tp1} 6.8} {
    foreach net $nets { set track($net) [expr {$shield_y + $dy}] }
}

# columns, right to left: schmitt trigger on level, delay, schmitt trigger on dly, driver,
# capacitor. Each nfet sits 1.9 um left of its pfet, so no pin of one row lines up with a
# pin of the other and the metal2 drops of both rows share the channel.
array set at {
    xs1p 81.6 xs2p 77.8 xs3p 74.0 xdp 60.4 xt1p 46.8 xt2p 43.0 xt3p 39.2 xop 35.2
    xs1n 79.7 xs2n 75.9 xs3n 72.1 xdn 51.6 xt1n 44.9 xt2n 41.1 xt3n 37.3 xon 33.3 xcd 25.1
}
foreach dev [array names at] { set row_y($dev) [expr {[string match *p $dev] ? $prow : $nrow}] }
set row_y(xon) [expr {$shield_y + 2.39}]
set row_y(xcd) [expr {$shield_y + 6.39}]

# stripe offsets from the centre, gate via heights, and the depth of a source tie to the ring
set half_width {xdp 10.145 xop 0.645 xcd 5.145}
set gate_dy {xon 1.12 xcd 5.12}
set tie_depth {xon 1.5 xcd 5.5}

# pfets: gate contact below, guard ring tied to the top rail; nfets: gate above, ring on the shield
proc pfet {name gen w l} {
    global at row_y
    place $name $gen $at($name) $row_y($name) w $w l $l nf 1 guard 1 topc 0 botc 1 viagt 100
}
proc nfet {name gen w l} {
    global at row_y
    place $name $gen $at($name) $row_y($name) w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100
}

set lvtp sky130_fd_pr__pfet_01v8_lvt
set lvtn sky130_fd_pr__nfet_01v8_lvt
pfet xs1p $lvtp 0.42 0.5
pfet xs2p $lvtp 0.42 0.5
pfet xs3p $lvtp 0.42 0.5
pfet xdp sky130_fd_pr__pfet_01v8 0.42 20
pfet xt1p $lvtp 0.42 0.5
pfet xt2p $lvtp 0.42 0.5
pfet xt3p $lvtp 0.42 0.5
pfet xop $lvtp 0.42 1
nfet xs1n $lvtn 0.42 0.5
nfet xs2n $lvtn 0.42 0.5
nfet xs3n $lvtn 0.42 0.5
nfet xdn $lvtn 0.42 0.5
nfet xt1n $lvtn 0.42 0.5
nfet xt2n $lvtn 0.42 0.5
nfet xt3n $lvtn 0.42 0.5
nfet xon $lvtn 2 0.5
nfet xcd sky130_fd_pr__nfet_01v8 10 10
vdd_rail [expr {$at(xop) - 3.6}] [expr {$prow + 0.75}] [expr {$prow + 1.75}]

# pins: x of a device's left or right stripe or gate, and y of its via
proc pin {dev side} {
    global at half_width
    set h [expr {[dict exists $half_width $dev] ? [dict get $half_width $dev] : 0.395}]
    switch $side {
        left { return [expr {$at($dev) - $h}] }
        right { return [expr {$at($dev) + $h}] }
        gate { return $at($dev) }
    }
}
proc pin_y {dev side} {
    global row_y gate_dy
    set p [string match *p $dev]
    if {$side ne "gate"} { return [expr {$row_y($dev) + ($p ? 0.18 : -0.155)}] }
    if {$p} { return [expr {$row_y($dev) - 0.35}] }
    return [expr {$row_y($dev) + ([dict exists $gate_dy $dev] ? [dict get $gate_dy $dev] : 0.33)}]
}
proc pin_via {dev side} {
    set x [pin $dev $side]
    set y [pin_y $dev $side]
    if {$side eq "gate"} { via1h $x $y } else { via1 $x $y }
    return $y
}

# metal2 drop from a pin to the track of its net
proc drop {dev side net} {
    global track
    set x [pin $dev $side]
    vwire metal2 $x [pin_via $dev $side] $track($net) 0.2
    via1 $x $track($net)
}

# track of a net between two pins
proc run {net dev1 side1 dev2 side2} {
    global track
    set x1 [pin $dev1 $side1]
    set x2 [pin $dev2 $side2]
    hwire metal1 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $track($net)
}

# metal1 link between two stripes of one row
proc link {dev1 side1 dev2 side2} {
    hwire metal1 [pin $dev1 $side1] [pin $dev2 $side2] [pin_y $dev1 $side1]
}

# source stripe to the device's own guard ring
proc tie {dev side} {
    global row_y tie_depth
    set x [pin $dev $side]
    set y $row_y($dev)
    if {[string match *p $dev]} {
        rect metal1 [expr {$x - 0.115}] [expr {$y + 0.3}] [expr {$x + 0.115}] [expr {$y + 0.8}]
    } else {
        set d [expr {[dict exists $tie_depth $dev] ? [dict get $tie_depth $dev] : 0.7}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - $d - 0.1}] [expr {$x + 0.115}] [expr {$y - $d + 0.4}]
    }
}

# source stripe in metal2 to a rail of the other supply
proc to_supply {dev side y} {
    set x [pin $dev $side]
    vwire metal2 $x [pin_via $dev $side] $y 0.2
    via1 $x $y
}

# supplies
foreach dev {xs1p xt1p xop xs1n xt1n xon} { tie $dev right }
tie xdp right
tie xdn right
tie xcd left
tie xcd right
to_supply xs3p left [expr {$shield_y + 0.5}]
to_supply xt3p left [expr {$shield_y + 0.5}]
to_supply xs3n left [expr {$prow + 1.25}]
to_supply xt3n left [expr {$prow + 1.25}]

# level: gates of xs1 and xs2, and the riser from the mirror and the stack
set level_x [dict get $side level]
foreach dev {xs1p xs2p xs1n xs2n} { drop $dev gate level }
hwire metal1 [expr {[pin xs2n gate] - 0.15}] [expr {$level_x + 0.15}] $track(level)
via1 $level_x $track(level)
hwire metal1 $level_x [expr {$mirror_left + 0.1}] [expr {$xp2_y - 0.1}]
via1 $level_x [expr {$xp2_y - 0.1}]
vwire metal2 $level_x [expr {$xp2_y - 0.1}] $track(level)

# sp1 and sn1
link xs2p right xs1p left
drop xs2p right sp1
drop xs3p right sp1
run sp1 xs3p right xs2p right
link xs2n right xs1n left
drop xs2n right sn1
drop xs3n right sn1
run sn1 xs3n right xs2n right

# low: xs2 drains, gates of xs3, xdp and xdn; xdp and xdn share one drop
drop xs2p left low
drop xs2n left low
drop xs3p gate low
drop xs3n gate low
set low_x [pin xdn gate]
via1h $low_x [pin_y xdp gate]
vwire metal2 $low_x [pin_y xdp gate] [pin_via xdn gate] 0.2
via1 $low_x $track(low)
run low xdn gate xs2p left

# dly: delay drains, gates of xt1 and xt2, and the capacitor's gate by a metal2 jog
drop xdp left dly
drop xdn left dly
foreach dev {xt1p xt2p xt1n xt2n} { drop $dev gate dly }
set cap_gate_x [expr {$at(xcd) + 4.5}]
set cap_gate_y [pin_y xcd gate]
set jog_x 32.0
via1h $cap_gate_x $cap_gate_y
hwire metal2 $cap_gate_x $jog_x $cap_gate_y
vwire metal2 $jog_x $cap_gate_y $track(dly) 0.2
via1 $jog_x $track(dly)
hwire metal1 [expr {$jog_x - 0.15}] [expr {[pin xdn left] + 0.15}] $track(dly)

# tp1 and tn1
link xt2p right xt1p left
drop xt2p right tp1
drop xt3p right tp1
run tp1 xt3p right xt2p right
link xt2n right xt1n left
drop xt2n right tn1
drop xt3n right tn1
run tn1 xt3n right xt2n right

# hold: xt2 drains, gates of xt3 and the driver
drop xt2p left hold
drop xt2n left hold
foreach dev {xt3p xt3n xop xon} { drop $dev gate hold }
run hold xon gate xt2p left

# por_ok: driver drains, and up to the top edge
drop xop left por_ok
drop xon left por_ok
run por_ok xon left xop left
set por_ok_x [pin xop left]
vwire metal2 $por_ok_x [pin_y xop left] $top 0.2

# tap and vd over to the stacks' gate lines in metal3
set tap_x [expr {([position_x 53] + [position_x 54]) / 2.0}]
via12 $tap_x $strap_top
hwire metal3 $tap_x $tap_line $strap_top 0.4
via2 $tap_line $strap_top
vwire metal2 $tap_line [expr {[slot 1] + 0.36}] $strap_top
set vd_x [bar_x 78]
set vd_y [expr {$res_bottom + 88 + 4.56 - 1.28}]
via12 $vd_x $vd_y
hwire metal3 $vd_x $vd_line $vd_y 0.4
via2 $vd_line $vd_y
vwire metal2 $vd_line [expr {[slot 2] + 0.36}] [expr {[slot 9] + 0.36}]

# ports
proc port_label {net layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make
}
port_label vdd metal3 [expr {$vdd_x - 0.4}] [expr {$top - 1.0}] [expr {$vdd_x + 0.4}] $top
port_label vss metal3 [expr {$vss_x - 0.4}] [expr {$top - 1.0}] [expr {$vss_x + 0.4}] $top
port_label por_ok metal2 [expr {$por_ok_x - 0.1}] [expr {$top - 0.4}] [expr {$por_ok_x + 0.1}] $top

# names of the probed inner nets
foreach {net layer x y} [list tap metal1 [expr {$tap_x - 0.4}] $strap_top vd metal1 $vd_x [expr {$vd_y - 0.7}] level metal2 $level_x [expr {$track(level) - 2.0}] dly metal1 40.0 $track(dly)] {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
}

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach item [drc listall why] { puts "DRC: $item" }
puts "bm_por: [box values]"
gds write build/layout/bm_por.gds
quit -noprompt
