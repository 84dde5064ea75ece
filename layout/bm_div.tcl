# bm_div layout: kit device generators, wires drawn here, written to build/layout/bm_div.gds

file mkdir build/layout
load bm_div -force
snap internal
drc off

# drawing procedures, all coordinates in um
source layout/draw.tcl

# one generator cell with its own origin at (x, y), turned by orient
proc place {name gen orient x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$orient eq ""} {
        getcell $def child 0 0 parent [u $x] [u $y]
    } else {
        getcell $def $orient child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}

# via2 with its metal2 pad long in x, for horizontal metal2
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# tap strip of diffusion x1..x2, y1..y2, its li 0.1 past the contact along the strip (li.5)
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.13}]
    set cy1 [expr {$y1 + 0.13}]
    set cx2 [expr {$x2 - 0.13}]
    set cy2 [expr {$y2 - 0.13}]
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect viali $cx1 $cy1 $cx2 $cy2
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$cx1 - 0.1}] $cy1 [expr {$cx2 + 0.1}] $cy2
    } else {
        rect locali $cx1 [expr {$cy1 - 0.1}] $cx2 [expr {$cy2 + 0.1}]
    }
    rect metal1 [expr {$x1 + 0.065}] [expr {$y1 + 0.065}] [expr {$x2 - 0.065}] [expr {$y2 - 0.065}]
}
proc ptap {args} { tap psubstratepdiff psubstratepcontact {*}$args }
proc ntap {args} { tap nsubstratendiff nsubstratencontact {*}$args }

# metal1 to metal3 on a rail
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# block outline
set width 131.8
set height 72.6

# String row
# 43 horizontal bars, row p at y(p): dummy, side A, 15 trim segments, side B, dummy. Each
# side runs L U L ... U L outwards from the trim block and B mirrors A, so the lower (L) and
# upper (U) legs both have their centroid at row 21.
set pitch 1.6
set row0 2.4
proc y {p} { global pitch row0; return [expr {$row0 + $pitch * $p}] }

# Each unit is two equal segments. Lengths are the schematic's rounded to 10 nm, so that the
# generator's centred bar stays on the 5 nm grid.
set len(U) 83.68
set len(L) 87.57
set len(D) 87.57
set trim_len {23.68 22.89 22.14 21.43 20.74 20.09 19.47 18.87 18.30 17.75 17.23 16.73 16.24 15.78 15.34}

# right ends aligned; on the left the L pads stand 3.89 out of the U pads
set xbody 91.5
set xpad [expr {$xbody + 1.0}]
proc leftpad {l} { global xbody; return [expr {$xbody - $l - 1.0}] }
set xpad_l [leftpad $len(L)]
set xpad_u [leftpad $len(U)]

# metal1 at x over the pads of rows p to q
proc strap {x p q {half 0.25}} {
    rect metal1 [expr {$x - $half}] [expr {[y $p] - 0.295}] [expr {$x + $half}] [expr {[y $q] + 0.295}]
}

proc leg {p} {
    if {$p == 0 || $p == 42} { return D }
    if {$p >= 14 && $p <= 28} { return S }
    if {$p % 2} { return L }
    return U
}

for {set p 0} {$p <= 42} {incr p} {
    set kind [leg $p]
    if {$kind eq "S"} {
        set i [expr {$p - 14}]
        set l [lindex $trim_len $i]
        set name "xtrim_$i"
    } else {
        set l $len($kind)
        set name [dict get {D xdummy_ L xlower_ U xupper_} $kind]$p
    }
    place $name sky130_fd_pr__res_high_po_0p69 90 [expr {$xbody - $l / 2.0}] [y $p] l $l guard 0
    set padl($p) [leftpad $l]
}

# left-end joins, metal1 over each leg's own pad column
foreach p {2 3 6 7 10 11 30 31 34 35 38 39} {
    set x [expr {[leg $p] eq "L" ? $xpad_l : $xpad_u}]
    strap $x $p [expr {$p + 2}]
}

# right-end joins, L in metal2 over the pads, U in metal1 outside them
set xjoin [expr {$xpad + 1.5}]
foreach p {1 5 9 29 33 37} {
    set q [expr {$p + 2}]
    via1 $xpad [y $p]
    via1 $xpad [y $q]
    vwire metal2 $xpad [y $p] [y $q]
}
foreach p {4 8 32 36} {
    set q [expr {$p + 2}]
    hwire metal1 $xpad $xjoin [y $p]
    hwire metal1 $xpad $xjoin [y $q]
    vwire metal1 $xjoin [expr {[y $p] - 0.15}] [expr {[y $q] + 0.15}] 0.3
}

# Trim block
# segment i on row 14 + i, even steps joined on the right, odd steps on the left; step i
# leaves for the tree on metal2 at y(13.5 + i)
for {set i 0} {$i <= 15} {incr i} { set stepy($i) [y [expr {13.5 + $i}]] }
for {set i 2} {$i <= 14} {incr i 2} {
    strap $xpad [expr {13 + $i}] [expr {14 + $i}] 0.3
    via1 $xpad $stepy($i)
    set stepx($i) $xpad
}
for {set i 1} {$i <= 13} {incr i 2} {
    set x [expr {($padl([expr {13 + $i}]) + $padl([expr {14 + $i}])) / 2.0}]
    strap $x [expr {13 + $i}] [expr {14 + $i}]
    via1 $x $stepy($i)
    set stepx($i) $x
}

# step 0 to the upper leg's last segment (row 12)
via1 $xpad [y 12]
via1 $xpad [y 14]
vwire metal2 $xpad [y 12] [y 14]
set stepx(0) $xpad

# Step 15 reaches the lower leg's first segment (row 29) in metal1 along row 28, which the
# short trim segment leaves empty.
set x $padl(28)
rect metal1 [expr {$x - 0.25}] [expr {[y 28] - 0.295}] [expr {$x + 0.25}] [expr {$stepy(15) + 0.16}]
via1 $x $stepy(15)
set stepx(15) $x
hwire metal1 $xpad_l $x [y 28]
vwire metal1 $xpad_l [expr {[y 28] - 0.15}] [y 29] 0.5

# Legs across the trim block
# metal3 columns: upper leg rows 30 to 2, lower leg rows 41 to 13, vdd from row 40
proc column {x p q} {
    global xpad
    foreach r [list $p $q] {
        hwire metal1 $xpad $x [y $r]
        stack $x [y $r]
    }
    vwire metal3 $x [y $p] [y $q] 0.4
}
set xupper [expr {$xpad + 2.5}]
set xlower [expr {$xpad + 3.5}]
set xvdd [expr {$xpad + 4.5}]
column $xupper 2 30
column $xlower 13 41
hwire metal1 $xpad $xvdd [y 40]
stack $xvdd [y 40]
vwire metal3 $xvdd [y 40] $height 0.4

# Rails
# metal1 and metal3, p+ tap under vss, up the left edge and along the strap over row 42
rect metal1 0 0 $width 0.8
rect metal3 0 0 $width 0.8
ptap 0.2 0.15 [expr {$xpad + 1.5}] 0.7
ptap 0.2 0.15 0.8 71.2
set topvss 70.9
ptap 0.2 [expr {$topvss - 0.3}] [expr {$xpad + 1.2}] [expr {$topvss + 0.3}]
rect metal1 0 71.8 $width $height
rect metal3 0 71.8 $width $height
for {set x 4.0} {$x < 120} {set x [expr {$x + 8.0}]} { stack $x 0.4 }
for {set x 4.0} {$x < $width} {set x [expr {$x + 8.0}]} { stack $x 72.2 }

# row 1 and both dummies to vss
rect metal1 [expr {$xpad_l - 0.25}] 0.4 [expr {$xpad_l + 0.25}] [expr {[y 1] + 0.295}]
rect metal1 [expr {$xpad - 0.25}] 0.4 [expr {$xpad + 0.25}] [expr {[y 0] + 0.295}]
rect metal1 [expr {$xpad_l - 0.25}] [expr {[y 42] - 0.295}] [expr {$xpad_l + 0.25}] $topvss
rect metal1 [expr {$xpad - 0.25}] [expr {[y 42] - 0.295}] [expr {$xpad + 0.25}] $topvss

# Tree
# Level k switches trim(k-1), one nfet and one pfet a row, its rows on the wires that come in.
# The rows of a pair face their gate contacts away from each other. Each row sits 0.06 off its
# wire towards its partner, which leaves 0.33 between the poly of facing gate contacts rather
# than the bare 0.21 of the pfets.
set shift 0.06
set treelo 23.3
set treehi 48.9
set track {trim0_b 22.4 trim0 21.6 trim1_b 20.8 trim1 20.0 trim2_b 19.2 trim2 18.4 trim3_b 17.6 trim3 16.8}

# gate contact to the gate line at x = line
proc gate {x y line} {
    via1h $x $y
    hwire metal2 [expr {min($x - 0.13, $line - 0.185)}] [expr {max($x + 0.13, $line + 0.185)}] $y 0.32
    via2 $line $y
}

# metal3 gate line from its track up to y
proc gateline {x net y} {
    global track
    set ty [dict get $track $net]
    via2 $x $ty
    vwire metal3 $x $ty $y 0.3
}

# one level: inputs arrive on metal2 at ins (y) from xs (x); returns the output y of each pair
proc level {k xtap prefix ins xs} {
    global shift treelo treehi height levelx
    set xn [expr {$xtap + 1.3}]
    set xp [expr {$xn + 2.1}]
    set xq [expr {$xp + 1.15}]
    set xh [expr {($xn + $xp) / 2.0}]
    set levelx($k) [list $xtap $xn $xp $xq $xh]
    set sel "trim[expr {$k - 1}]"

    ptap [expr {$xtap - 0.305}] $treelo [expr {$xtap + 0.305}] $treehi
    vwire metal1 $xtap 0.4 [expr {$treelo + 0.5}] 0.48
    rect nwell [expr {$xn + 0.95}] [expr {$treelo - 0.3}] [expr {$xp + 1.7}] [expr {$treehi + 0.3}]
    ntap [expr {$xq - 0.305}] $treelo [expr {$xq + 0.305}] $treehi
    vwire metal1 $xq [expr {$treehi - 0.5}] $height 0.48

    set outs {}
    for {set r 0} {$r < [llength $ins]} {incr r} {
        set yr [lindex $ins $r]
        set x0 [lindex $xs $r]
        set odd [expr {$r % 2}]
        if {$odd} {
            set cn [expr {$yr + 0.155 - $shift}]
            set cp [expr {$yr + 0.18 - $shift}]
            set gy [expr {$yr + 0.525}]
            set c {topc 1 botc 0}
        } else {
            set cn [expr {$yr - 0.155 + $shift}]
            set cp [expr {$yr - 0.18 + $shift}]
            set gy [expr {$yr - 0.525}]
            set c {topc 0 botc 1}
        }
        place "xtn_$prefix$r" sky130_fd_pr__nfet_01v8_lvt "" $xn $cn w 0.42 l 0.5 nf 1 guard 0 {*}$c
        place "xtp_$prefix$r" sky130_fd_pr__pfet_01v8_lvt "" $xp $cp w 0.42 l 0.5 nf 1 guard 0 {*}$c

        # input across both devices, to the nfet's left and the pfet's right diffusion
        hwire metal2 $x0 [expr {$xp + 0.395}] $yr
        via1 [expr {$xn - 0.395}] $yr
        via1 [expr {$xp + 0.395}] $yr

        # output bar from the nfet's right to the pfet's left diffusion
        rect metal1 [expr {$xn + 0.28}] [expr {$yr - 0.115}] [expr {$xp - 0.28}] [expr {$yr + 0.115}]

        # even rows on the left gate line of each column, odd rows on the right one
        set side [expr {$odd ? 0.35 : -0.35}]
        gate $xn $gy [expr {$xn + $side}]
        gate $xp $gy [expr {$xp + $side}]

        if {$odd} {
            set ylo [lindex $ins [expr {$r - 1}]]
            vwire metal1 $xh $ylo $yr
            set ymid [expr {($ylo + $yr) / 2.0}]
            via1 $xh $ymid
            lappend outs $ymid
        }
    }

    # gate lines, up to the last even row's contact below it or the last odd row's above it
    set top_even [expr {[lindex $ins end-1] - 0.525}]
    set top_odd [expr {[lindex $ins end] + 0.525}]
    gateline [expr {$xn - 0.35}] "${sel}_b" $top_even
    gateline [expr {$xn + 0.35}] $sel $top_odd
    gateline [expr {$xp - 0.35}] $sel $top_even
    gateline [expr {$xp + 0.35}] "${sel}_b" $top_odd
    return $outs
}

set steps {}
set stepxs {}
for {set i 0} {$i <= 15} {incr i} {
    lappend steps $stepy($i)
    lappend stepxs $stepx($i)
}
set tree1 [level 1 98.5 s $steps $stepxs]
set x1 [lindex $levelx(1) 4]
set tree2 [level 2 104.4 m1 $tree1 [lrepeat 8 $x1]]
set x2 [lindex $levelx(2) 4]
set tree3 [level 3 110.3 m2 $tree2 [lrepeat 4 $x2]]
set x3 [lindex $levelx(3) 4]
set tree4 [level 4 116.2 m3 $tree3 [lrepeat 2 $x3]]
set x4 [lindex $levelx(4) 4]

# Tap
# metal2 to the right edge between vss shields from the level's p+ tap; between the rows the
# shields also cover the metal1 strap under the level's gate lines
set tapy [lindex $tree4 0]
set xt4 [lindex $levelx(4) 0]
hwire metal2 $x4 $width $tapy
foreach dy {-0.8 0.8} row {0 1} {
    set ys [expr {$tapy + $dy}]
    hwire metal2 $xt4 $width $ys
    via1 $xt4 $ys
    set yrow [lindex $tree3 $row]
    vwire metal2 $x4 $ys [expr {$yrow + ($ys > $yrow ? 0.5 : -0.5)}] 0.4
}

# Trim inverters
# stacked right of the last level, inputs up from the bottom edge on metal2, inputs and
# outputs up to their tracks on metal3
set xin 123.3
set xip [expr {$xin + 6.4}]
set xvssi [expr {$xin - 1.6}]
set xvddi [expr {$xip + 1.6}]
set invy {13.6 10.4 7.2 4.0}
rect nwell [expr {$xip - 1.155}] [expr {4.0 - 1.13}] [expr {$xip + 1.155}] [expr {13.6 + 1.13}]
vwire metal1 $xvssi 0.4 [expr {13.6 - 0.725}] 0.4
vwire metal1 $xvddi [expr {4.0 - 0.98}] $height 0.4
for {set k 0} {$k < 4} {incr k} {
    set yi [lindex $invy $k]
    place "xn$k" sky130_fd_pr__nfet_01v8 "" $xin $yi w 0.42 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100
    place "xp$k" sky130_fd_pr__pfet_01v8 "" $xip $yi w 0.42 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100

    # sources to the rings, rings to the supply lines
    rect metal1 [expr {$xin - 0.435}] [expr {$yi - 0.8}] [expr {$xin - 0.205}] [expr {$yi - 0.3}]
    rect metal1 $xvssi [expr {$yi - 0.955}] $xin [expr {$yi - 0.725}]
    rect metal1 [expr {$xip + 0.205}] [expr {$yi - 0.8}] [expr {$xip + 0.435}] [expr {$yi - 0.3}]
    rect metal1 $xip [expr {$yi - 0.98}] $xvddi [expr {$yi - 0.75}]

    # gate bar and output bar
    rect metal1 [expr {$xin - 0.155}] [expr {$yi + 0.21}] [expr {$xip + 0.155}] [expr {$yi + 0.47}]
    rect metal1 [expr {$xin + 0.205}] [expr {$yi - 0.3}] [expr {$xip - 0.205}] [expr {$yi - 0.03}]

    set xa [expr {$xin + 0.75 + 1.4 * $k}]
    set xb [expr {$xa + 0.7}]
    set ga [expr {$yi + 0.34}]
    set gb [expr {$yi - 0.165}]
    via1h $xa $ga
    via2 $xa $ga
    vwire metal2 $xa 0 $ga
    vwire metal3 $xa $ga [dict get $track "trim$k"] 0.3
    via2 $xa [dict get $track "trim$k"]
    via1h $xb $gb
    via2 $xb $gb
    vwire metal3 $xb $gb [dict get $track "trim${k}_b"] 0.3
    via2 $xb [dict get $track "trim${k}_b"]

    # tracks from the p+ tap of level k + 1 to the risers
    set xtap [lindex $levelx([expr {$k + 1}]) 0]
    hwire metal2 $xtap [expr {$xa + 0.2}] [dict get $track "trim$k"]
    hwire metal2 $xtap [expr {$xb + 0.2}] [dict get $track "trim${k}_b"]
    set pinx(trim$k) $xa
}

# Ports
# vdd top and vss bottom on metal3, trims bottom and tap right on metal2
box values [u 1.0] [u 71.8] [u 3.0] [u $height]
label vdd c metal3
port make
box values [u 1.0] 0 [u 3.0] [u 0.8]
label vss c metal3
port make
foreach k {3 2 1 0} {
    set x $pinx(trim$k)
    box values [u [expr {$x - 0.13}]] 0 [u [expr {$x + 0.13}]] [u 0.4]
    label "trim$k" c metal2
    port make
}
box values [u [expr {$width - 0.4}]] [u [expr {$tapy - 0.15}]] [u $width] [u [expr {$tapy + 0.15}]]
label tap c metal2
port make

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach item [drc listall why] { puts "DRC: $item" }
gds write build/layout/bm_div.gds
quit -noprompt
