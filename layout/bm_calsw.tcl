# bm_calsw layout: kit device generators, wires drawn here, written to build/layout/bm_calsw.gds

file mkdir build/layout
load bm_calsw -force
snap internal
drc off

# drawing procedures, all coordinates in um
source layout/draw.tcl

# one generator cell centred on (cx, cy), turned upside down when flip is 1
proc place {name gen flip cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$flip} { upsidedown }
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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# metal3 track from x1 to x2, 0.2 um past both
proc track {y x1 x2} {
    hwire metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y 0.34
}

# metal2 stub from a via1 at (x, y) to a track at ty
proc stub {x y ty} {
    vwire metal2 $x $y $ty
    via2 $x $ty
}

# Pins of the switch devices, from the centre of the unflipped generator cell:
# gate, left and right stripes, and the guard ring's bottom strip
set pins {
    n {sky130_fd_pr__nfet_01v8_lvt  g 0.62 sd -0.155 ring_x -0.81 ring_y -1.13}
    p {sky130_fd_pr__pfet_01v8_lvt  g 0.64 sd -0.18  ring_x -0.81 ring_y -1.155}
    x {sky130_fd_pr__nfet_03v3_nvt  g 0.62 sd -0.155 ring_x -0.9  ring_y -1.31}
}

# One switch (w 1, l 0.5) with its four stubs: gate to gy, left stripe to ly, right stripe
# to ry, guard ring to qy. A flipped cell mirrors every pin about its own centre.
proc device {name type cx cy flip gy ly ry qy} {
    global pins
    set p [lrange [dict get $pins $type] 1 end]
    set s [expr {$flip ? -1 : 1}]
    place $name [lindex [dict get $pins $type] 0] $flip $cx $cy w 1 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100
    set y [expr {$cy + $s * [dict get $p g]}]
    via1h $cx $y
    stub $cx $y $gy
    set y [expr {$cy + $s * [dict get $p sd]}]
    via1 [expr {$cx - 0.395}] $y
    stub [expr {$cx - 0.395}] $y $ly
    via1 [expr {$cx + 0.395}] $y
    stub [expr {$cx + 0.395}] $y $ry
    set x [expr {$cx + [dict get $p ring_x]}]
    set y [expr {$cy + $s * [dict get $p ring_y]}]
    via1 $x $y
    stub $x $y $qy
}

# Floorplan
# The inn half is the mirror image of the inp half about the axis y = 0. Row 1 (vref to inp)
# faces row -1 (vref to inn) across channel A, and row 2 (tap to inp) faces row -2, dummies of
# the same devices. Channel B holds the gates of both rows of a half, channel C the pins of
# row 2 or -2. Columns are n-lvt, native and p-lvt from the left.
set xn 5.6
set xx 9.6
set xp 13.6
set row1 5.2
set row2 11.2

# channel A, mirrored: inp and inn on either side of a vss shield on the axis
set a_vss0 0.0
set a_inp 0.8
set a_vss 1.6
set a_vref 2.4
set a_vdd 3.2

# channel B: two gate tracks of one net, so that no two stubs of a column overlap
set b_low 7.4
set b_mid 8.2
set b_high 9.0

# channel C, with a vdd track on top for the inverter
set c_vdd 13.4
set c_src 14.2
set c_vss 15.0
set c_inp 15.8
set c_vss2 16.6
set c_vddinv 17.4

# left end: vss and vdd spines in metal4, then the links of vref, the axis shield and cal_en
set spine_vss 1.0
set spine_vdd 2.0
set link_vref 3.0
set link_shield 3.8
set link_en 3.0
set link_enb 3.8

# right end: link of the second inp channel, then the block's edge
set link_inp 15.4
set right 16.4

# row 1, vref to inp, closed during calibration
device xcal_n n $xn $row1 0 $b_low $a_vref $a_inp $a_vss
device xcal_x x $xx $row1 0 $b_low $a_vref $a_inp $a_vss
device xcal_p p $xp $row1 0 $b_mid $a_vref $a_inp $a_vdd

# row 2, tap to inp, open during calibration
device xtap_n n $xn $row2 1 $b_mid $c_src $c_inp $c_vss
device xtap_x x $xx $row2 1 $b_mid $c_src $c_inp $c_vss
device xtap_p p $xp $row2 1 $b_high $c_src $c_inp $c_vdd

# row -1, vref to inn, always on
device xref_n n $xn -$row1 1 -$b_low -$a_vref -$a_inp -$a_vss
device xref_x x $xx -$row1 1 -$b_low -$a_vref -$a_inp -$a_vss
device xref_p p $xp -$row1 1 -$b_mid -$a_vref -$a_inp -$a_vdd

# row -2, shorted dummies at the places of row 2
# Every pin of a dummy is on its body's rail, so that LVS drops it: the nfets on vss, which
# the mirrored tracks of channel C carry, and the pfet on the vdd track next to it.
device xdummy_n n $xn -$row2 0 -$b_mid -$c_src -$c_inp -$c_vss
device xdummy_x x $xx -$row2 0 -$b_mid -$c_src -$c_inp -$c_vss
device xdummy_p p $xp -$row2 0 -$b_high -$c_vdd -$c_vdd -$c_vdd
# Its ring and left stripe end on the same track, closer than metal2 may be, so the gap is filled.
rect metal2 [expr {$xp - 0.81}] [expr {-$c_vdd - 0.185}] [expr {$xp - 0.395}] [expr {-$c_vdd + 0.185}]

# cal_en inverter at the top edge, its stripes level with each other
set xinvn 5.6
set xinvp 8.6
set yinv 19.0
set yen 20.4
place xinv_n sky130_fd_pr__nfet_01v8 0 $xinvn $yinv w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
place xinv_p sky130_fd_pr__pfet_01v8 0 $xinvp [expr {$yinv + 0.025}] w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
set ysd [expr {$yinv - 0.155}]

# sources on their guard rings, rings down to channel C
rect metal1 [expr {$xinvn - 0.335}] [expr {$yinv - 0.84}] [expr {$xinvn - 0.105}] $ysd
via1 [expr {$xinvn - 0.22}] [expr {$yinv - 0.84}]
stub [expr {$xinvn - 0.22}] [expr {$yinv - 0.84}] $c_vss2
rect metal1 [expr {$xinvp - 0.335}] [expr {$yinv - 1.05}] [expr {$xinvp - 0.105}] $ysd
via1 [expr {$xinvp - 0.22}] [expr {$yinv - 1.05}]
stub [expr {$xinvp - 0.22}] [expr {$yinv - 1.05}] $c_vddinv

# gates up to the cal_en track on the top edge
via1h $xinvn [expr {$yinv + 0.33}]
stub $xinvn [expr {$yinv + 0.33}] $yen
via1h $xinvp [expr {$yinv + 0.585}]
stub $xinvp [expr {$yinv + 0.585}] $yen
hwire metal3 [expr {$link_en - 0.2}] [expr {$xinvp + 0.2}] $yen 0.4

# drains joined in metal2 and taken left to the cal_enb link
via1 [expr {$xinvn + 0.22}] $ysd
via1 [expr {$xinvp + 0.22}] $ysd
hwire metal2 [expr {$link_enb - 0.13}] [expr {$xinvp + 0.35}] $ysd

# cal_en and cal_enb down the left end to channel B
vwire metal2 $link_en $b_low $yen
via2 $link_en $b_low
via2 $link_en $b_high
via2 $link_en $yen
vwire metal2 $link_enb $b_mid $ysd
via2 $link_enb $b_mid

# channel A tracks, both halves
foreach s {1 -1} {
    track [expr {$s * $a_inp}] [expr {$xn + 0.395}] [expr {$right - 0.2}]
    track [expr {$s * $a_vss}] $spine_vss [expr {$right - 0.2}]
    track [expr {$s * $a_vref}] $link_vref [expr {$xp - 0.395}]
    track [expr {$s * $a_vdd}] $spine_vdd [expr {$xp - 0.81}]
    via3 $spine_vss [expr {$s * $a_vss}]
    via3 $spine_vdd [expr {$s * $a_vdd}]
}
track $a_vss0 $link_shield [expr {$right - 0.2}]

# channel B, upper half: cal_en, cal_enb, cal_en
track $b_low $link_en $xx
track $b_mid $link_enb $xp
track $b_high $link_en $xp

# channel B, lower half: vdd, vss, vdd
track -$b_low $spine_vdd $xx
track -$b_mid $spine_vss $xp
track -$b_high $spine_vdd $xp
via3 $spine_vdd -$b_low
via3 $spine_vss -$b_mid
via3 $spine_vdd -$b_high

# channel C, upper half
track $c_vdd $spine_vdd [expr {$xp - 0.81}]
track $c_src 0.2 [expr {$xp - 0.395}]
track $c_vss $spine_vss [expr {$link_inp + 0.4}]
track $c_inp [expr {$xn + 0.395}] $link_inp
track $c_vss2 $spine_vss [expr {$link_inp + 0.4}]
track $c_vddinv $spine_vdd [expr {$xinvp - 0.22}]
via3 $spine_vdd $c_vdd
via3 $spine_vss $c_vss
via3 $spine_vss $c_vss2
via3 $spine_vdd $c_vddinv

# channel C, lower half: the mirror, with vss in place of tap and inp
track -$c_vdd $spine_vdd [expr {$xp + 0.395}]
foreach y [list $c_src $c_vss $c_inp $c_vss2] {
    track -$y $spine_vss [expr {$link_inp + 0.4}]
    via3 $spine_vss -$y
}
via3 $spine_vdd -$c_vdd

# vref in on the axis, up and down to both vref tracks
hwire metal3 0.0 $link_vref 0.0 0.34
vwire metal2 $link_vref -$a_vref $a_vref
foreach y [list -$a_vref 0.0 $a_vref] { via2 $link_vref $y }

# axis shield joined to the vss tracks beside inp and inn, left of both
vwire metal2 $link_shield -$a_vss $a_vss
foreach y [list -$a_vss 0.0 $a_vss] { via2 $link_shield $y }

# inp of row 2 down the right end to channel A; its mirror is a vss strap that stops at the
# vss track, so that it never reaches inn
vwire metal2 $link_inp $a_inp $c_inp
via2 $link_inp $a_inp
via2 $link_inp $c_inp
vwire metal2 $link_inp -$a_vss -$c_inp
via2 $link_inp -$a_vss
via2 $link_inp -$c_inp

# spines
set bottom [expr {-$c_vss2 - 0.2}]
vwire metal4 $spine_vss $bottom [expr {$c_vss2 + 0.2}] 0.6
vwire metal4 $spine_vdd $bottom [expr {$c_vddinv + 0.2}] 0.6

# ports: tap and vref on the left edge, inp and inn on the right, cal_en on the top,
# vdd and vss at the bottom ends of their spines
proc portlabel {net layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make
}
portlabel tap metal3 0.0 [expr {$c_src - 0.17}] 0.4 [expr {$c_src + 0.17}]
portlabel vref metal3 0.0 -0.17 0.4 0.17
portlabel inp metal3 [expr {$right - 0.4}] [expr {$a_inp - 0.17}] $right [expr {$a_inp + 0.17}]
portlabel inn metal3 [expr {$right - 0.4}] [expr {-$a_inp - 0.17}] $right [expr {-$a_inp + 0.17}]
portlabel cal_en metal3 [expr {$link_en - 0.2}] [expr {$yen - 0.2}] [expr {$link_en + 0.2}] [expr {$yen + 0.2}]
portlabel vss metal4 [expr {$spine_vss - 0.3}] $bottom [expr {$spine_vss + 0.3}] [expr {$bottom + 0.4}]
portlabel vdd metal4 [expr {$spine_vdd - 0.3}] $bottom [expr {$spine_vdd + 0.3}] [expr {$bottom + 0.4}]

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach item [drc listall why] { puts "DRC: $item" }
gds write build/layout/bm_calsw.gds
quit -noprompt
