# bm_dac layout: kit device generators, wires drawn here, written to build/layout/bm_dac.gds

file mkdir build/layout
load bm_dac -force
snap internal
drc off

# drawing procedures, all coordinates in um
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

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

# via1 on a vertical m1 stripe or pad, m2 leaving vertically
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a horizontal m1 gate contact
proc via1h {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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

proc hwire {layer x1 x2 y {w 0.3}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# spines: one metal4 column a net, right of everything
set spinex 160.0
set spines {}
foreach net {vss vdd trim_l trim_r dac0 dac1 dac2 dac3 dac4 cal_en vset ota_d nbias vref pgate} {
    dict set spines $net $spinex
    set spinex [expr {$spinex + 1.2}]
}
set top 132.0
dict for {net x} $spines { vwire metal4 $x 0.3 $top 0.4 }

# channel tracks in metal3, joined to their spine where the net has one
proc track {net y x1 x2} {
    global spines
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        hwire metal3 [expr {min($x1, $sx) - 0.2}] [expr {max($x2, $sx) + 0.2}] $y 0.34
        via3 $sx $y
    } else {
        hwire metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y 0.34
    }
}

# stub from a via1 at (x, y) to the track at ty
proc stub {x y ty} {
    vwire metal2 $x $y $ty
    via2 $x $ty
}

# unit array: 8 x 10 half units, point-symmetric, dummies around, rows of ptap under the vss rails
# Every unit is two 2/8 halves at mirror positions through the centre, so every bit, the zero
# unit, the half unit and the diode have their centroid at the array's centre.
set unitx0 62.0
set unitpx 9.2
set unity0 6.0
set unitpy 3.8

# rows 1 to 5 from the bottom; rows 6 to 10 repeat them turned through 180 degrees
set lower_rows {
    {b4 b3 b4 b2 b2 b4 b3 b4}
    {b3 b4 b2 b4 b4 b2 b4 b3}
    {b4 b3 b4 b1 nd b4 b3 b4}
    {b3 b4 nd b4 b4 b1 b4 b3}
    {nd nd hf b0 zr nd nd nd}
}
set grid $lower_rows
foreach row [lreverse $lower_rows] { lappend grid [lreverse $row] }
set drainnet {b0 bit0 b1 bit1 b2 bit2 b3 bit3 b4 bit4 zr zero hf half nd ngate}
set trunks {ngate 151.0 bit0 151.8 bit1 152.6 bit2 153.4 bit3 154.2 bit4 155.0 zero 155.8 half 156.6}

# Four metal2 tracks over every row, each across the whole row, so that every unit has the
# same metal above it. A row with three drain nets gets a vss track as its fourth.
set trackoff {-0.9 -0.4 0.1 0.6}
set trackorder {ngate bit4 bit3 bit2 bit1 bit0 zero half}
set unitxl [expr {$unitx0 - 4.4}]
set unitxr [expr {$unitx0 + 9 * $unitpx + 4.42}]
set busx [expr {$unitx0 - 5.0}]

for {set r 0} {$r < 12} {incr r} {
    set y [expr {$unity0 + $r * $unitpy}]
    set active_row [expr {$r >= 1 && $r <= 10}]
    set codes {}
    if {$active_row} { set codes [lindex $grid [expr {$r - 1}]] }

    # drain nets of the row, in track order, vss to make four
    set nets {}
    foreach net $trackorder {
        foreach code $codes {
            if {[dict get $drainnet $code] eq $net} { lappend nets $net; break }
        }
    }
    if {$active_row && [llength $nets] < 4} { lappend nets vss }

    for {set c 0} {$c < 10} {incr c} {
        set x [expr {$unitx0 + $c * $unitpx}]
        set active [expr {$active_row && $c >= 1 && $c <= 8}]
        if {$active} {
            set net [dict get $drainnet [lindex $codes [expr {$c - 1}]]]
            set name "xu_${r}_${c}"
        } else {
            set name "xdummy_${r}_${c}"
        }
        place $name sky130_fd_pr__nfet_01v8 $x $y w 2 l 8 nf 1 guard 0 topc 1 botc 0
        # source to the rail
        rect metal1 [expr {$x - 4.26}] [expr {$y - 1.8}] [expr {$x - 4.03}] [expr {$y - 1.0}]
        if {$active} {
            via1 [expr {$x + 4.145}] [expr {$y + [lindex $trackoff [lsearch $nets $net]]}]
        } else {
            # dummy: drain to the rail, gate to the drain
            rect metal1 [expr {$x + 4.03}] [expr {$y - 1.8}] [expr {$x + 4.26}] [expr {$y - 1.0}]
            rect metal1 [expr {$x + 3.9}] [expr {$y + 0.8}] [expr {$x + 4.26}] [expr {$y + 1.235}]
        }
    }

    # vss rail with ptap below it
    set tx1 [expr {$unitx0 - 4.3}]
    set tx2 [expr {$unitxr - 0.2}]
    rect psubstratepdiff [expr {$tx1 - 0.13}] [expr {$y - 2.08}] [expr {$tx2 + 0.13}] [expr {$y - 1.47}]
    rect psubstratepcontact $tx1 [expr {$y - 1.95}] $tx2 [expr {$y - 1.6}]
    rect locali [expr {$tx1 - 0.1}] [expr {$y - 1.95}] [expr {$tx2 + 0.1}] [expr {$y - 1.6}]
    rect viali $tx1 [expr {$y - 1.95}] $tx2 [expr {$y - 1.6}]
    rect metal1 [expr {$unitx0 - 5.3}] [expr {$y - 2.05}] $unitxr [expr {$y - 1.5}]

    if {$active_row} {
        # gate line across the active columns, out to the ngate trunk in metal2 from the gap
        # before the dummy column, so that the gate wire crosses no unit
        set gy [expr {$y + 1.12}]
        set gx [expr {$unitx0 + 8 * $unitpx + 4.6}]
        rect metal1 [expr {$unitx0 + $unitpx - 4.0}] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
        via1h $gx $gy
        hwire metal2 $gx [dict get $trunks ngate] $gy
        via2 [dict get $trunks ngate] $gy

        # drain tracks over the whole row, out to their trunks; the vss track ends on the bus
        foreach net $nets offset $trackoff {
            set ty [expr {$y + $offset}]
            if {$net eq "vss"} {
                hwire metal2 [expr {$busx - 0.13}] $unitxr $ty
                via1 $busx $ty
            } else {
                hwire metal2 $unitxl [dict get $trunks $net] $ty
                via2 [dict get $trunks $net] $ty
            }
        }
    }
}

# left vss bus joining the rails, down to the vss track under the array
rect metal1 [expr {$busx - 0.3}] 1.3 [expr {$busx + 0.3}] [expr {$unity0 + 11 * $unitpy - 1.5}]
via1 $busx 2.0
stub $busx 2.0 1.6
track vss 1.6 $busx $busx

# trunks of the array nets; ngate turns to metal4 under the switch channel
set trunkbottom [expr {$unity0 + $unitpy - 1.4}]
set trunktop {bit0 50.0 bit1 50.8 bit2 51.6 bit3 52.4 bit4 53.2 zero 54.0 half 54.8}
dict for {net x} $trunks {
    if {$net eq "ngate"} {
        vwire metal3 $x $trunkbottom 48.6 0.4
        via3 $x 48.6
        vwire metal4 $x 48.6 84.8 0.4
    } else {
        vwire metal3 $x $trunkbottom [expr {[dict get $trunktop $net] + 0.17}] 0.4
    }
}

# unit resistor: 30 segments side by side, vset at segment 0, vss at segment 29,
# and a dummy segment at each end with both ends on vss
set resy 61.0
set resl 102
set respx 1.6
for {set i -1} {$i <= 30} {incr i} {
    set x [expr {2.0 + $respx * $i}]
    if {$i < 0 || $i > 29} { set name "xr_dummy_$i" } else { set name "xr_$i" }
    place $name sky130_fd_pr__res_high_po_0p35 $x $resy l $resl guard 0
}
set rtop [expr {$resy + $resl / 2.0 + 1.0}]
set rbot [expr {$resy - $resl / 2.0 - 1.0}]
for {set i 0} {$i < 29} {incr i} {
    set x [expr {2.0 + $respx * $i}]
    if {$i % 2 == 0} { set ry $rtop } else { set ry $rbot }
    rect metal1 [expr {$x - 0.125}] [expr {$ry - 0.15}] [expr {$x + $respx + 0.125}] [expr {$ry + 0.15}]
}
via1 2.0 $rbot
stub 2.0 $rbot 0.6
track vset 0.6 2.0 2.0
set resend [expr {2.0 + $respx * 29}]
via1 $resend $rbot
stub $resend $rbot 1.6
track vss 1.6 $resend $busx

# dummy segments: a strap outside each joins its two ends, then the bottom goes to vss
foreach {i side} {-1 -1.0 30 1.0} {
    set x [expr {2.0 + $respx * $i}]
    set sx [expr {$x + $side}]
    vwire metal1 $sx [expr {$rbot - 0.15}] [expr {$rtop + 0.15}]
    hwire metal1 $x $sx $rtop
    hwire metal1 $x $sx $rbot
}
set dummyx [expr {2.0 - $respx}]
via1 $dummyx $rbot
stub $dummyx $rbot 1.6
track vss 1.6 $dummyx $dummyx
hwire metal1 $resend [expr {$resend + $respx}] $rbot

# peripheral devices: pins by device type, relative to the centre
# gate (up), left stripe, right stripe, ring via (down), rail side of the ring
set pins {
    sw   {g {0 0.62} l {-0.395 -0.155} r {0.395 -0.155} ring {-0.81 -1.13}}
    invn {g {0 0.33} l {-0.22 -0.155} r {0.22 -0.155} ring {-0.5 -0.84}}
    invp {g {0 0.56} l {-0.22 -0.18} r {0.22 -0.18} ring {-0.5 -1.075}}
    mir  {g {0 1.14} l {-4.145 -0.18} r {4.145 -0.18} ring {-2.0 -1.655}}
    tail {g {0 0.37} l {-4.145 -0.155} r {4.145 -0.155} ring {-2.0 -0.88}}
    pair {g {0 1.12} l {-1.145 -0.155} r {1.145 -0.155} ring {0 -1.63}}
    load {g {0 1.14} l {-1.145 -0.18} r {1.145 -0.18} ring {0 -1.655}}
}
set gens {
    sw   {sky130_fd_pr__nfet_01v8_lvt w 1 l 0.5}
    invn {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}
    invp {sky130_fd_pr__pfet_01v8 w 0.84 l 0.15}
    mir  {sky130_fd_pr__pfet_01v8_lvt w 2 l 8}
    tail {sky130_fd_pr__nfet_01v8_lvt w 0.5 l 8}
    pair {sky130_fd_pr__nfet_01v8_lvt w 2 l 2}
    load {sky130_fd_pr__pfet_01v8_lvt w 2 l 2}
}

# stubs wanted in each channel: channel -> net -> list of {x y}
set want [dict create]
proc want {channel net x y} {
    global want
    if {[dict exists $want $channel $net]} {
        set pts [dict get $want $channel $net]
    } else {
        set pts {}
    }
    lappend pts [list $x $y]
    dict set want $channel $net $pts
}

# place one device; a left stripe named "ring" is tied to its guard ring
proc device {name type cx cy gate left right below above} {
    global pins gens
    set gen [dict get $gens $type]
    place $name [lindex $gen 0] $cx $cy {*}[lrange $gen 1 end] nf 1 guard 1 topc 1 botc 0 viagb 100
    set p [dict get $pins $type]
    lassign [dict get $p g] gx gy
    via1h [expr {$cx + $gx}] [expr {$cy + $gy}]
    want $above $gate [expr {$cx + $gx}] [expr {$cy + $gy}]
    lassign [dict get $p r] rx ry
    via1 [expr {$cx + $rx}] [expr {$cy + $ry}]
    want $below $right [expr {$cx + $rx}] [expr {$cy + $ry}]
    lassign [dict get $p ring] qx qy
    lassign [dict get $p l] lx ly
    if {$left eq "ring"} {
        set qx $lx
        rect metal1 [expr {$cx + $lx - 0.115}] [expr {$cy + $qy}] [expr {$cx + $lx + 0.115}] [expr {$cy + $ly}]
    } else {
        via1 [expr {$cx + $lx}] [expr {$cy + $ly}]
        want $below $left [expr {$cx + $lx}] [expr {$cy + $ly}]
    }
    via1 [expr {$cx + $qx}] [expr {$cy + $qy}]
    if {$type in {invp mir load}} { set rail vdd } else { set rail vss }
    want $below $rail [expr {$cx + $qx}] [expr {$cy + $qy}]
}

# switches
set x 61.0
foreach {name gate left right} {
    xs0_l dacb0 bit0 trim_l  xs0_r dac0 bit0 trim_r
    xs1_l dacb1 bit1 trim_l  xs1_r dac1 bit1 trim_r
    xs2_l dacb2 bit2 trim_l  xs2_r dac2 bit2 trim_r
    xs3_l dacb3 bit3 trim_l  xs3_r dac3 bit3 trim_r
    xs4_l dacb4 bit4 trim_l  xs4_r dac4 bit4 trim_r
    xszero vdd zero trim_l  xshalf_l cal_en half trim_l  xshalf_d cal_enb half vdd
} {
    device $name sw $x 62.0 $gate $left $right c0 c1
    set x [expr {$x + 2.9}]
}

# bit inverses
set x 95.0
foreach in {dac0 dac1 dac2 dac3 dac4 cal_en} {
    if {$in eq "cal_en"} { set out cal_enb } else { set out [string map {dac dacb} $in] }
    device "xi_${in}_n" invn $x 77.5 $in ring $out c1 c2
    device "xi_${in}_p" invp [expr {$x + 2.5}] 77.5 $in ring $out c1 c2
    set x [expr {$x + 5.0}]
}

# source units and the copy into the unit diode, one orientation
set x 66.0
foreach {name drain} {xsrc0 vset xsrc1 vset xcopy ngate xsrc2 vset xsrc3 vset} {
    device $name mir $x 90.0 pgate ring $drain c2 c3
    set x [expr {$x + 9.96}]
}

# error amplifier
device xota_t tail 66.0 100.5 nbias ring ota_t c3 c4
device xota_a pair 73.5 100.5 vset ota_t ota_d c3 c4
device xota_b pair 78.0 100.5 vref ota_t pgate c3 c4
device xota_ld load 84.0 100.5 ota_d ring ota_d c3 c4
device xota_lm load 87.96 100.5 ota_d ring pgate c3 c4

# channel tracks from the bottom, with the y of the lowest
set channels {
    c0 {50.0 {bit0 bit1 bit2 bit3 bit4 zero half trim_l trim_r vdd vss}}
    c1 {64.8 {dac0 dac1 dac2 dac3 dac4 cal_en dacb0 dacb1 dacb2 dacb3 dacb4 cal_enb vdd vss}}
    c2 {80.2 {dac0 dac1 dac2 dac3 dac4 cal_en vset ngate vdd}}
    c3 {93.6 {pgate ota_t ota_d vss vdd}}
    c4 {104.0 {nbias vset vref ota_d}}
}
dict for {channel spec} $channels {
    lassign $spec y0 order
    set i 0
    foreach net $order {
        set ty [expr {$y0 + 0.8 * $i}]
        incr i
        set pts [dict get $want $channel $net]
        set xs {}
        foreach pt $pts {
            lassign $pt x y
            stub $x $y $ty
            lappend xs $x
        }
        if {$channel eq "c0" && [dict exists $trunks $net]} { lappend xs [dict get $trunks $net] }
        if {$net eq "ngate"} {
            set nx [dict get $trunks ngate]
            lappend xs $nx
            vwire metal4 $nx 48.6 $ty 0.4
            via3 $nx $ty
        }
        track $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# loop capacitor, top plate pgate, bottom plate vset
set capx 75.0
set capy 120.0
place xcc sky130_fd_pr__cap_mim_m3_1 $capx $capy w 18 l 18
rect metal4 [expr {$capx - 1.0}] [expr {$capy + 8.0}] [expr {$capx + 1.0}] [expr {$capy + 10.9}]
via3 $capx [expr {$capy + 10.6}]
track pgate [expr {$capy + 10.6}] $capx $capx
hwire metal3 [expr {$capx + 9.8}] [dict get $spines vset] $capy 0.4
via3 [dict get $spines vset] $capy

# port labels on the spines
foreach net {vdd vss nbias vref cal_en dac4 dac3 dac2 dac1 dac0 trim_l trim_r} {
    set x [dict get $spines $net]
    box values [u [expr {$x - 0.2}]] [u [expr {$top - 1.0}]] [u [expr {$x + 0.2}]] [u $top]
    label $net c metal4
    port make
}

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach item [drc listall why] { puts "DRC: $item" }
gds write build/layout/bm_dac.gds
quit -noprompt
