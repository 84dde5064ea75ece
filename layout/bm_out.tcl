# bm_out layout: kit device generators, wires drawn here, written to build/layout/bm_out.gds

file mkdir build/layout
load bm_out -force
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

# Pins from the centre of the unflipped generator cell: gate, stripe offset and height, and
# the guard ring's bottom strip
set pins {
    pnand {sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1    g 0.35 sd_x 0.645 sd -0.18  ring -0.865}
    nnand {sky130_fd_pr__nfet_01v8     w 0.42 l 1    g 0.33 sd_x 0.645 sd -0.155 ring -0.84}
    pout  {sky130_fd_pr__pfet_01v8     w 1    l 0.35 g 0.64 sd_x 0.32  sd -0.18  ring -1.155}
    nout  {sky130_fd_pr__nfet_01v8_lvt w 1    l 0.5  g 0.62 sd_x 0.395 sd -0.155 ring -1.13}
}

# Place one device and put via1 on its gate, both stripes and its guard ring; the source
# (left stripe) is tied to the ring when tie is 1. Returns the pins' y, flipped cells mirrored.
proc device {name type cx cy flip tie} {
    global pins
    set spec [dict get $pins $type]
    set p [lrange $spec 5 end]
    set s [expr {$flip ? -1 : 1}]
    place $name [lindex $spec 0] $flip $cx $cy {*}[lrange $spec 1 4] nf 1 guard 1 topc 1 botc 0 viagb 100
    set gy [expr {$cy + $s * [dict get $p g]}]
    set sy [expr {$cy + $s * [dict get $p sd]}]
    set ry [expr {$cy + $s * [dict get $p ring]}]
    set sx [dict get $p sd_x]
    via1h $cx $gy
    via1 [expr {$cx + $sx}] $sy
    via1 [expr {$cx - $sx}] $ry
    if {$tie} {
        vwire metal1 [expr {$cx - $sx}] $ry $sy 0.23
    } else {
        via1 [expr {$cx - $sx}] $sy
    }
    return [list $gy $sy $ry]
}

# Floorplan
# NAND4 in columns 1 to 4, pfets over their series nfets, and the output inverter in column 5.
# The pfet row is flipped so that every gate faces the channel between the rows, where the
# inputs come in from the left edge.
set col1 2.2
set col2 5.6
set col3 9.0
set col4 12.4
set gap_allb 14.4
set col5 16.4
set link_rst 18.0
set right 18.8

set rail_vss 0.3
set row_n 2.4
set in_por 4.4
set in_ref 5.2
set in_cmp 6.0
set in_cal 6.8
set row_p 8.7
set track_allb 10.6
set rail_vdd 11.4

# NAND4 pull-ups, sources on their rings, drains up to the all_b track
foreach {name col} [list xpn4 $col1 xpn3 $col2 xpn2 $col3 xpn1 $col4] {
    lassign [device $name pnand $col $row_p 1 1] gy sy ry
    stub [expr {$col + 0.645}] $sy $track_allb
    stub [expr {$col - 0.645}] $ry $rail_vdd
}

# NAND4 stack from vss at column 1 to all_b at column 4, neighbours joined in metal2
foreach {name col tie} [list xnn4 $col1 1 xnn3 $col2 0 xnn2 $col3 0 xnn1 $col4 0] {
    lassign [device $name nnand $col $row_n 0 $tie] gy sy ry
    stub [expr {$col - 0.645}] $ry $rail_vss
}
set ysd [expr {$row_n - 0.155}]
foreach {left right_col} [list $col1 $col2 $col2 $col3 $col3 $col4] {
    hwire metal2 [expr {$left + 0.645}] [expr {$right_col - 0.645}] $ysd
}

# gates: one metal2 line a column from the pfet to the nfet, on its input's track
foreach {col track} [list $col1 $in_cal $col2 $in_cmp $col3 $in_ref $col4 $in_por] {
    vwire metal2 $col [expr {$row_n + 0.33}] [expr {$row_p - 0.35}]
    via2 $col $track
}
track $in_por 0.2 $col4
track $in_ref 0.2 $col3
track $in_cmp 0.2 $col2
track $in_cal 0.2 $col1

# output inverter
lassign [device xpo pout $col5 $row_p 1 1] gpo spo rpo
lassign [device xno nout $col5 $row_n 0 1] gno sno rno
stub [expr {$col5 - 0.32}] $rpo $rail_vdd
stub [expr {$col5 - 0.395}] $rno $rail_vss
vwire metal2 $col5 $gno $gpo

# all_b: pfet drains, the end of the stack and the inverter's gates, in the gap before column 5
track $track_allb [expr {$col1 + 0.645}] $gap_allb
vwire metal2 $gap_allb $ysd $track_allb
via2 $gap_allb $track_allb
hwire metal2 [expr {$col4 + 0.645}] $gap_allb $ysd
set yjoin [expr {($in_ref + $in_cmp) / 2}]
hwire metal2 $gap_allb $col5 $yjoin

# rst_n: both drains out to a metal2 line right of the inverter, then metal3 to the edge
hwire metal2 [expr {$col5 + 0.32}] $link_rst $spo
hwire metal2 [expr {$col5 + 0.395}] $link_rst $sno
vwire metal2 $link_rst $sno $spo
via2 $link_rst $yjoin
hwire metal3 $link_rst $right $yjoin 0.34

# one nwell over the pfet row
rect nwell [expr {$col1 - 1.48}] [expr {$row_p - 1.42}] [expr {$col5 + 1.155}] [expr {$row_p + 1.42}]

# rails
hwire metal3 0.0 $right $rail_vss 0.6
hwire metal3 0.0 $right $rail_vdd 0.6

# ports: inputs on the left edge, rst_n on the right, vdd on the top and vss on the bottom
proc portlabel {net layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make
}
foreach {net y} [list por_ok $in_por ref_ok $in_ref cmp $in_cmp cal_done $in_cal] {
    portlabel $net metal3 0.0 [expr {$y - 0.17}] 0.4 [expr {$y + 0.17}]
}
portlabel rst_n metal3 [expr {$right - 0.4}] [expr {$yjoin - 0.17}] $right [expr {$yjoin + 0.17}]
portlabel vdd metal3 0.0 [expr {$rail_vdd - 0.3}] 0.6 [expr {$rail_vdd + 0.3}]
portlabel vss metal3 0.0 [expr {$rail_vss - 0.3}] 0.6 [expr {$rail_vss + 0.3}]

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach item [drc listall why] { puts "DRC: $item" }
gds write build/layout/bm_out.gds
quit -noprompt
