# bm_ref layout from the kit's generators

snap internal
load bm_ref

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# m1 to m2 at (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# li to m2 at (x, y), on a guard bar or a resistor head
proc via0 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# m2 to m3 at (x, y)
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m3 to m4 at (x, y)
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.22}] [expr {$x + 0.19}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Every terminal drops a vertical m2 stub from its via into the m3 channel next
# to its row, where each net has one track. Channel A serves the bottom row and
# channel B the top row, so stubs of the two rows never cross.
set stubs {}
proc stub {net x y} {
    lappend ::stubs [list $net $x $y $::side]
}

# place a generated cell with its origin, the device centre, at (cx, cy)
proc place {name device params cx cy {orient 0}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [g $cx]um [g $cy]um
    identify $name
    select clear
}

# MOSFET of nf fingers: strips lists the nets of the nf+1 diffusion strips from
# left to right. Gate and guard are reached on the side that faces the channel.
proc mos {name device w l nf strips gate body} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pfet [string match *pfet* $device]
    set s $::side
    set span [expr {$nf * $l + ($nf - 1) * 0.29}]
    set hw [expr {$span / 2 + ($pfet ? 0.98 : 0.925)}]
    set cx [expr {$::cursor + $hw}]
    set cy $::rowy
    place $name $device [list w $w l $l nf $nf guard 1] $cx $cy

    # source and drain strips
    set x0 [expr {$cx - $span / 2 - 0.145}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * ($l + 0.29)}]
        via1 $x $cy
        stub [lindex $strips $k] $x $cy
    }

    # gate pads joined on the channel side; short gates step out past the first strip
    set pad [expr {$cy + $s * ($w / 2 + ($pfet ? 0.205 : 0.16))}]
    set yv [expr {$pad + $s * 0.13}]
    set half [expr {max($l / 2 - 0.02, 0.145)}]
    if {$l >= 1} {
        set xg [expr {$cx - $span / 2 + $l / 2}]
        set left [expr {$cx - $span / 2 + $l / 2 - $half}]
    } else {
        set xg [expr {$x0 - 0.5}]
        set left [expr {$xg - 0.16}]
    }
    set right [expr {$cx + $span / 2 - $l / 2 + $half}]
    rect metal1 $left [expr {min($pad, $pad + $s * 0.26)}] $right [expr {max($pad, $pad + $s * 0.26)}]
    via1 $xg $yv
    stub $gate $xg $yv

    # the unused far pad of a short gate is below the m1 area rule
    if {$half < 0.18} {
        set far [expr {$cy - $s * ($w / 2 + ($pfet ? 0.205 : 0.16))}]
        set xf [expr {$cx - $span / 2 + $l / 2}]
        rect metal1 [expr {$xf - 0.2}] [expr {min($far, $far - $s * 0.23)}] [expr {$xf + 0.2}] [expr {max($far, $far - $s * 0.23)}]
    }

    # guard ring
    set yb [expr {$cy + $s * ($w / 2 + ($pfet ? 0.83 : 0.785))}]
    set xb [expr {$cx + $span / 2 + 0.6}]
    via0 $xb $yb
    stub $body $xb $yb

    set ::cursor [expr {$cx + $hw}]
}

# lower-left and upper-right corners of a placed cell, in um
proc extent {name} {
    select cell $name
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# Resistor row: snakes of one width side by side at their own segment pitch,
# inside one guard ring, with a dummy segment at each end tied to the ring.
# Heads turn towards channel A and the tops line up. Each item is
# {name l nx a b}, with l the segment length, and a dummy is as long as the
# segment beside it.
proc resrow {device w items} {
    set w [expr {double($w)}]
    set pitch [expr {$w + 0.48}]
    set top [expr {$::rowtop - 0.83}]
    set left [expr {$::cursor + 1.2}]
    set x $left
    set bottom $top
    set row [list [list xrd[incr ::ndummy] [lindex $items 0 1] 1 vss vss]]
    lappend row {*}$items [list xrd[incr ::ndummy] [lindex $items end 1] 1 vss vss]
    set dummies {}

    foreach item $row {
        lassign $item name l nx a b
        if {$nx == 1} {
            place $name $device [list w $w l $l nx 1 guard 0] 0 0
        } else {
            place $name $device [list w $w l $l nx $nx snake 1 guard 0] 0 0 180
        }

        # top left corner onto the row
        lassign [extent $name] x1 y1 x2 y2
        select cell $name
        move to [g $x]um [g [expr {$top - $y2 + $y1}]]um
        select clear
        set bottom [expr {min($bottom, $top - $y2 + $y1)}]

        # A snake's head contacts are 1.08 um below its top, a straight
        # segment's 0.175 um inside its ends.
        if {$nx == 1} {
            lappend dummies [list [expr {$x + $w / 2}] [expr {$top - 0.175}] [expr {$top - $y2 + $y1 + 0.175}]]
        } else {
            set yh [expr {$top - 1.08}]
            set xa [expr {$x + $w / 2}]
            set xb [expr {$x + $w / 2 + ($nx - 1) * $pitch}]
            via0 $xa $yh
            stub $a $xa $yh
            via0 $xb $yh
            stub $b $xb $yh
        }
        set x [expr {$x + ($nx - 1) * $pitch + $w + 0.48}]

        # Flattened, so that Magic makes one poly-resistor implant over the row.
        # Cell by cell it left a 0.05 um slot between two snakes of equal length.
        flatten -doinplace $name
    }

    # guard ring, measured to its contact centres
    set xl [expr {$left - 0.565}]
    set xr [expr {$x - 0.48 + 0.565}]
    set yt [expr {$top + 0.565}]
    set yb [expr {$bottom - 0.565}]
    set params [dict merge $::sky130::ruleset [dict create plus_diff_type psd \
        plus_contact_type psc sub_type psub guard_sub_surround 0.18 full_metal 1]]
    set xc [expr {($xl + $xr) / 2}]
    set yc [expr {($yt + $yb) / 2}]
    box [g $xc]um [g $yc]um [g $xc]um [g $yc]um
    ::sky130::guard_ring [expr {$xr - $xl}] [expr {$yt - $yb}] $params

    # dummy heads to the side bars on li
    foreach dummy $dummies side [list $xl $xr] {
        lassign $dummy xd yhigh ylow
        foreach y [list $yhigh $ylow] {
            rect locali [expr {min($xd, $side) - 0.085}] [expr {$y - 0.085}] [expr {max($xd, $side) + 0.085}] [expr {$y + 0.085}]
        }
    }
    set xv [lindex $dummies 0 0]
    via0 $xv $yt
    stub vss $xv $yt
    set ::cursor [expr {$xr + 0.265}]
}

# MIM capacitor in the top row: top plate to m4, bottom plate to m3
proc mim {name w l top bottom} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set hw [expr {$w / 2 + 0.93}]
    set hh [expr {$l / 2 + 0.2}]
    set cx [expr {$::cursor + $hw}]
    set cy [expr {$::rowbottom + 2.2 + $hh}]
    place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $cx $cy

    # the top plate leaves on m4 and drops well clear of the bottom plate
    set xt [expr {$cx - $w / 2 + 1.0}]
    set yt [expr {$cy - $l / 2 - 1.9}]
    rect metal4 [expr {$xt - 0.3}] $yt [expr {$xt + 0.3}] [expr {$cy - $l / 2 + 0.5}]
    rect metal3 [expr {$xt - 0.25}] [expr {$yt - 0.25}] [expr {$xt + 0.25}] [expr {$yt + 0.25}]
    via3 $xt $yt
    via2 $xt $yt
    stub $top $xt $yt

    set xp [expr {$cx + $w / 2 + 0.5}]
    set yp [expr {$cy - $l / 2 + 0.3}]
    via2 $xp $yp
    stub $bottom $xp $yp
    set ::cursor [expr {$cx + $hw}]
}

# spacing
set gap 0.8
set pgap 1.5
set rowtop -1.5

# bottom row
set side 1
set cursor 0

set ndummy 0

# ratio resistors in one row, xrs between its canary copy and xro
resrow sky130_fd_pr__res_high_po_0p69 0.69 {
    {xrsr 25.705 14 srep vss}
    {xcrs 25.07 10 csrc vss}
    {xrs 25.07 10 src vss}
    {xro 23.755 16 vref vgd}
    {xcrx 25.16 28 canary cdrain}
}
set cursor [expr {$cursor + $gap}]

# filter resistor
resrow sky130_fd_pr__res_high_po_0p35 0.35 {
    {xrf 24.27 26 fres vss}
}
set cursor [expr {$cursor + $gap}]

# K device around the unit diode, on shared guard bars with a dummy at each end
proc nrow {w} { set ::rowy [expr {$::rowtop - $w / 2.0 - 0.995}] }
nrow 2
set pitch [expr {4 + 1.43}]
foreach {name strips gate} {
    xdn1 {vss vss} vss
    xm2a {src pbias} nbias
    xm2b {src pbias} nbias
    xm1 {vss nbias} nbias
    xm2c {src pbias} nbias
    xm2d {src pbias} nbias
    xdn2 {vss vss} vss
} {
    set start $cursor
    mos $name sky130_fd_pr__nfet_01v8_lvt 2 4 1 $strips $gate vss
    set cursor [expr {$start + $pitch}]
}
set cursor [expr {$cursor + 2 * 0.925 - 1.43 + 0.5 + $gap}]
mos xcm2 sky130_fd_pr__nfet_01v8_lvt 2 4 4 {csrc cdrain csrc cdrain csrc} nbias vss
set cursor [expr {$cursor + $gap}]
mos xsn sky130_fd_pr__nfet_01v8_lvt 2 4 4 {srep sense srep sense srep} nbias vss
set cursor [expr {$cursor + $gap}]

# start-up and output diode
# The pull-up and the delay clear sit here with the start nfets to keep the start
# node short, because it moves on nA and its wiring delayed a slow-ramp start-up.
set rowy [expr {$rowtop - 0.21 - 1.095}]
mos xms1 sky130_fd_pr__pfet_01v8 0.42 20 1 {vdd start} vref vdd
set cursor [expr {$cursor + 1.5}]
nrow 1
mos xms2 sky130_fd_pr__nfet_01v8_lvt 1 2 1 {vss start} nbias vss
set cursor [expr {$cursor + $gap}]
mos xms3 sky130_fd_pr__nfet_01v8_lvt 1 1 1 {vss pbias} start vss
set cursor [expr {$cursor + $gap}]
nrow 0.42
mos xdst sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 1 {vss dly} start vss
set cursor [expr {$cursor + $gap}]
nrow 1
mos xmd sky130_fd_pr__nfet_01v8 1 6 1 {vss vgd} vgd vss
set cursor [expr {$cursor + $gap}]

# sense, filter and trigger nfets
set logicx $cursor
foreach {name device w l strips gate} {
    xi1n nfet_01v8_lvt 0.42 1 {vss bad} sense
    xfan nfet_01v8_lvt 1 0.5 {fres filt} bad
    xs1n nfet_01v8_lvt 0.42 0.5 {vss sn1} filt
    xs2n nfet_01v8_lvt 0.42 0.5 {sn1 fbad} filt
    xs3n nfet_01v8_lvt 0.42 0.5 {vdd sn1} fbad
    xdan nfet_01v8 0.42 0.5 {vss dly} fbad
    xt1n nfet_01v8_lvt 0.42 0.5 {vss tn1} dly
    xt2n nfet_01v8_lvt 0.42 0.5 {tn1 okb} dly
    xt3n nfet_01v8_lvt 0.42 0.5 {vdd tn1} okb
    xon nfet_01v8_lvt 0.5 0.15 {vss ref_ok} okb
} {
    nrow $w
    mos $name sky130_fd_pr__$device $w $l 1 $strips $gate vss
    set cursor [expr {$cursor + $gap}]
}
set bottomend $cursor

# channel tracks
# Each bias net runs next to the rail it is referred to, and the logic nets run
# between the two rails, so a rail step or a logic edge moves no bias through
# the wiring. The two channels share their last track, pbias.
set order(A) {srep csrc src vgd start vref nbias vss sn1 tn1 okb ref_ok fbad bad filt dly fres sense vdd cdrain canary pbias}
set order(B) {vref nbias vss sp1 tp1 dsrc okb ref_ok fbad bad filt dly sense vdd canary pbias}
set tracks_a [lsort -unique [lmap st $stubs {lindex $st 0}]]
set pitch 0.8

# top row above both channels
set ya0 [expr {$rowtop + 1.5}]
set rowbottom [expr {$ya0 + ([llength $order(A)] + [llength $order(B)] - 2) * $pitch + 1.0}]
proc prow {w} { set ::rowy [expr {$::rowbottom + $w / 2.0 + 1.095}] }
set side -1
set cursor 0

# bias bypass and canary capacitors
mim xcp 16 16 pbias vdd
set cursor [expr {$cursor + 1.5}]
mim xcn 16 16 nbias vss
set cursor [expr {$cursor + 1.5}]
mim xcc 6 6 canary vdd
set cursor [expr {$cursor + $pgap}]

# pbias and canary mirrors, two 10/4 units each, on shared guard bars
# The units mirror about the row centre, so every device has its centroid there,
# and a dummy closes each end.
prow 10
set pitch10 [expr {4 + 1.43}]
foreach {name strips gate} {
    xdp1 {vdd vdd} vdd
    xspa {vdd sense} canary
    xcm3a {vdd canary} canary
    xm4a {vdd nbias} pbias
    xm3a {vdd pbias} pbias
    xmoa {vdd vref} pbias
    xmob {vdd vref} pbias
    xm3b {vdd pbias} pbias
    xm4b {vdd nbias} pbias
    xcm3b {vdd canary} canary
    xspb {vdd sense} canary
    xdp2 {vdd vdd} vdd
} {
    set start $cursor
    mos $name sky130_fd_pr__pfet_01v8 10 4 1 $strips $gate vdd
    set cursor [expr {$start + $pitch10}]
}
set cursor [expr {$cursor + 2 * 0.98 - 1.43 + $pgap}]

# delay source, two 2/20 units
prow 2
mos xdcsa sky130_fd_pr__pfet_01v8 2 20 1 {vdd dsrc} pbias vdd
set cursor [expr {$cursor + $pgap}]
mos xdcsb sky130_fd_pr__pfet_01v8 2 20 1 {vdd dsrc} pbias vdd
set cursor [expr {$cursor + $pgap}]

# MOS capacitors
foreach {name w l node} {xcv 10 10 vref xcf 20 20 filt xcd 12 15 dly} {
    set rowy [expr {$rowbottom + $w / 2.0 + 0.995}]
    mos $name sky130_fd_pr__nfet_01v8 $w $l 1 {vss vss} $node vss
    set cursor [expr {$cursor + $pgap}]
}

# logic pfets above their nfets
set cursor [expr {max($cursor, $logicx)}]
foreach {name device w l strips gate} {
    xi1p pfet_01v8_lvt 0.42 1 {vdd bad} sense
    xfap pfet_01v8_lvt 0.42 0.5 {vdd filt} bad
    xs1p pfet_01v8_lvt 0.42 0.5 {vdd sp1} filt
    xs2p pfet_01v8_lvt 0.42 0.5 {sp1 fbad} filt
    xs3p pfet_01v8_lvt 0.42 0.5 {vss sp1} fbad
    xdap pfet_01v8_lvt 0.42 0.5 {dsrc dly} fbad
    xt1p pfet_01v8_lvt 0.42 0.5 {vdd tp1} dly
    xt2p pfet_01v8_lvt 0.42 0.5 {tp1 okb} dly
    xt3p pfet_01v8_lvt 0.42 0.5 {vss tp1} okb
    xop pfet_01v8_lvt 1 0.35 {vdd ref_ok} okb
} {
    prow $w
    mos $name sky130_fd_pr__$device $w $l 1 $strips $gate vdd
    set cursor [expr {$cursor + $pgap}]
}

# tracks, A from the bottom row up and B from the top row down
set nets(A) $tracks_a
set nets(B) [lsort -unique [lmap st $stubs {if {[lindex $st 3] < 0} {lindex $st 0} else continue}]]
foreach ch {A B} {
    foreach net $nets($ch) {
        set i [lsearch $order($ch) $net]
        if {$i < 0} { error "no track for $net in channel $ch" }
        set ytrack($ch,$net) [expr {$ch eq "A" ? $ya0 + $i * $pitch : $rowbottom - 1.0 - $i * $pitch}]
    }
}

# risers join the two tracks of a net, at the end of the block nearer its devices
set right [expr {max($bottomend, $cursor) + 1.0}]
set nleft 0
set nright 0
foreach net $nets(A) {
    if {[lsearch $nets(B) $net] < 0 || abs($ytrack(A,$net) - $ytrack(B,$net)) < 0.01} continue
    set xs [lmap st $stubs {if {[lindex $st 0] eq $net} {lindex $st 1} else continue}]
    set mean [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {$mean > $right / 2} {
        set x [expr {$right + $nright * $pitch}]
        incr nright
    } else {
        set x [expr {-1.5 - $nleft * $pitch}]
        incr nleft
    }
    lappend stubs [list $net $x $ytrack(A,$net) 1] [list $net $x $ytrack(B,$net) -1]
    rect metal2 [expr {$x - 0.1}] $ytrack(A,$net) [expr {$x + 0.1}] $ytrack(B,$net)
}

foreach st $stubs {
    lassign $st net x y s
    set ch [expr {$s > 0 ? "A" : "B"}]
    set yt $ytrack($ch,$net)
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
    via2 $x $yt
    if {[info exists ytrack(A,$net)] && abs($ytrack(A,$net) - $yt) < 0.01} { set ch A }
    lappend span($ch,$net) $x
}
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [lsort -real $span($key)]
    set yt $ytrack($ch,$net)
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
}

# ports on their tracks
foreach net {vdd vss vref nbias pbias ref_ok} {
    set x [lindex [lsort -real $span(A,$net)] 0]
    box [g $x]um [g [expr {$ytrack(A,$net) - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$ytrack(A,$net) + 0.2}]]um
    label $net c metal3
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/bm_ref.gds
quit -noprompt
