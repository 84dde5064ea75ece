# bm_comp layout from the kit's device generators

set out build/layout
file mkdir $out
drc off
units microns
cellname create bm_comp
load bm_comp

# Offsets of the generators' own geometry with the gate contact on top only (the core moves
# down by half a contact), measured from their output: diffusion shift, gate contact, guard
# ring and outline.
set rule(n)   {shift 0.155 gate 0.275 ring_x 0.425 ring_y 0.475 box_x 0.635 box_lo 0.685 box_hi 0.72}
set rule(p)   {shift 0.18  gate 0.32  ring_x 0.425 ring_y 0.475 box_x 0.69  box_lo 0.74  box_hi 0.78}
set rule(nvt) {shift 0.155 gate 0.275 ring_x 0.525 ring_y 0.655 box_x 0.855 box_lo 0.985 box_hi 1.02}

set pitch 0.6
set cell_gap 1.5
set trunk_pitch 1.0

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

proc centred {x y half} {
    set x [snap5 $x]
    set y [snap5 $y]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# the kit's contact procedures read the box in internal units
proc via_at {kind x y} {
    centred $x $y [dict get {1 0.13 2 0.14 3 0.16} $kind]
    units internal
    sky130::via${kind}_draw
    units microns
}

proc mcon_at {x y} {
    centred $x $y 0.085
    units internal
    sky130::mcon_draw vert
    units microns
}

proc place {name device orient x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$orient eq ""} {
        getcell $def child 0 0 parent [snap5 $x] [snap5 $y]
    } else {
        getcell $def $orient child 0 0 parent [snap5 $x] [snap5 $y]
    }
    identify $name
    select clear
}

# Device rows: name, kit device, rule, w per finger, l, column nets, gate nets.
# The outer fingers of a matched row are dummies with drain and source on one net.
set rows {
    pair_lo  nfet_01v8_lvt n 5 2 {trim_r trim_r tail trim_l trim_l} {trim_r inn inp trim_l}
    tail     nfet_01v8_lvt n 2 4 {vss tail vss} {nbias nbias}
    mirror   nfet_01v8_lvt n 1 8 {vss vss fold vss out2 vss out2 vss fold vss vss}
             {vss fold fold fold fold fold fold fold fold vss}
    ota_in   nfet_01v8_lvt n 2 2 {ota_d ota_t hgate} {vset inn}
    ota_tail nfet_01v8_lvt n 0.5 8 {ota_t vss} {nbias}
    det_n    nfet_01v8_lvt n 0.5 4 {det vss} {nbias}
    leak_d   nfet_01v8_lvt n 0.42 4 {leak vss} {leak}
    leak     nfet_03v3_nvt nvt 0.42 0.5 {bias_ok leak} {vss}

    pair_hi  nfet_01v8_lvt n 5 2 {trim_l trim_l tail trim_r trim_r} {trim_l inp inn trim_r}
    hmirror  nfet_01v8_lvt n 2 20 {vss vss hmir vss hsw hsw} {vss hmir hmir hmir hsw}
    steer    nfet_01v8_lvt n 1 0.5 {trim_l hl hsw hr trim_r} {up hyst_en hyst_en down}
    dump     nfet_01v8_lvt n 1 0.5 {vdd hsw} {hyst_enb}
    ia_n     nfet_01v8_lvt n 0.42 4 {up vss} {out2}
    ib_n     nfet_01v8 n 0.42 0.15 {down vss} {up}
    ic_n     nfet_01v8 n 0.84 0.15 {cmp vss} {down}
    hen_n    nfet_01v8 n 0.42 0.15 {hyst_enb vss} {hyst_en}

    loads    pfet_01v8_lvt p 2 4
             {vdd vdd trim_l vdd trim_r vdd fold vdd out2 vdd out2 vdd fold vdd trim_r vdd trim_l
              vdd vdd}
             {vdd trim_l trim_l trim_r trim_r trim_l trim_l trim_r trim_r trim_r trim_r trim_l
              trim_l trim_r trim_r trim_l trim_l vdd}
    ota_ld   pfet_01v8_lvt p 2 2 {ota_d vdd hgate} {ota_d ota_d}
    det_d    pfet_01v8_lvt p 1 4 {det vdd} {det}
    det_m    pfet_01v8_lvt p 2 4 {bias_ok vdd} {det}
    hold     pfet_01v8_lvt p 0.42 1 {out2 vdd} {bias_ok}
    ia_p     pfet_01v8_lvt p 0.42 4 {up vdd} {out2}
    ib_p     pfet_01v8 p 0.84 0.15 {down vdd} {up}
    ic_p     pfet_01v8 p 1.68 0.15 {cmp vdd} {down}
    hen_p    pfet_01v8 p 0.84 0.15 {hyst_enb vdd} {hyst_en}

    hsource  pfet_01v8_lvt p 2 20 {vdd vdd vset vdd hmir vdd vset vdd vdd}
             {vdd hgate hgate hgate hgate hgate hgate vdd}
}
set tiers {
    {pair_lo tail mirror ota_in ota_tail det_n leak_d leak}
    {pair_hi ia_n ib_n ic_n hen_n steer dump hmirror}
    {hold ia_p loads ib_p ic_p hen_p ota_ld det_d det_m}
    {hsource}
    {rstring mim}
}
set ports {vdd vss nbias inp inn hyst_en trim_l trim_r cmp}

# cell geometry relative to its origin, and its taps (x, y, net, layer)
foreach {name device kind w l cols gates} $rows {
    set r $rule($kind)
    set nf [llength $gates]
    set p [expr {$l + 0.29}]
    set shift [dict get $r shift]
    set diff_lo [expr {-$w / 2.0 - $shift}]
    set diff_x [expr {$nf * $p / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + [dict get $r gate] - $shift}]
    set cell($name,device) $device
    set cell($name,params) [list w $w l $l nf $nf guard 1 topc 1 botc 0]
    set cell($name,orient) ""
    set cell($name,half) [expr {$diff_x + [dict get $r box_x]}]
    set cell($name,lo) [expr {$diff_lo - [dict get $r box_lo]}]
    set cell($name,hi) [expr {$pad + [dict get $r box_hi]}]
    set down {}
    set up {}

    # The guard ring is tied where a column of its own net crosses it, or else by a
    # short drop at its lower left.
    set ring_x [expr {-$diff_x - [dict get $r ring_x]}]
    set ring_y [expr {$diff_lo - [dict get $r ring_y]}]
    set tie [expr {$kind eq "p" ? "vdd" : "vss"}]
    set tied 0

    # narrow single devices step their columns outwards, below the ring, to clear
    # each other's vias
    set step 0
    if {$nf == 1 && $p < 0.6} {set step 0.25}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $p}]
        set dx [expr {$k == 0 ? -$step : $step}]
        set net [lindex $cols $k]
        if {$net eq $tie && !$tied} {
            lappend down [list $x [expr {$diff_lo + 0.2}] $net m1 $dx $ring_y]
            set tied 1
        } else {
            lappend down [list $x [expr {$diff_lo + 0.2}] $net m1 $dx]
        }
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {($i + 0.5 - $nf / 2.0) * $p}]
        lappend up [list $x $pad [lindex $gates $i] m1 0]
    }
    if {!$tied} {
        lappend down [list $ring_x $ring_y $tie m1 0 $ring_y]
    }
    set cell($name,ring) $ring_y
    set cell($name,down) $down
    set cell($name,up) $up
}

# hysteresis resistor: 30 segments side by side, turned so the segments run along x
set segments 30
set cell(rstring,device) res_high_po_0p35
set cell(rstring,params) [list l 75 nx $segments guard 1]
set cell(rstring,orient) 90
set cell(rstring,half) 40.355
set bar0 [expr {($segments - 1) * 0.83 / 2.0}]
set cell(rstring,lo) [expr {-$bar0 - 0.95}]
set cell(rstring,hi) [expr {$bar0 + 0.95}]
set cell(rstring,up) [list [list 38.5 $bar0 vset m1 0]]
set cell(rstring,down) [list [list 38.5 [expr {-$bar0}] vss m1 0] \
    [list -30 [expr {-$bar0 - 0.74}] vss m1 0 [expr {-$bar0 - 0.74}]]]

# Miller capacitor, top plate on hgate
set cap 26
set cell(mim,device) cap_mim_m3_1
set cell(mim,params) [list w $cap l $cap]
set cell(mim,orient) ""
set cell(mim,half) [expr {$cap / 2.0 + 0.93}]
set cell(mim,lo) [expr {-$cap / 2.0 - 0.2}]
set cell(mim,hi) [expr {$cap / 2.0 + 1.6}]
set cell(mim,up) [list [list -1 [expr {$cap / 2.0 - 0.5}] hgate m4 0]]
set cell(mim,down) [list [list 0 [expr {-$cap / 2.0}] vset m3 0]]

# channel nets of every tier
set tier_count [llength $tiers]
for {set t 0} {$t < $tier_count} {incr t} {
    set sd_nets {}
    set gate_nets {}
    foreach name [lindex $tiers $t] {
        foreach tap $cell($name,down) {
            if {[lindex $tap 2] ni $sd_nets} {lappend sd_nets [lindex $tap 2]}
        }
        foreach tap $cell($name,up) {
            if {[lindex $tap 2] ni $gate_nets} {lappend gate_nets [lindex $tap 2]}
        }
    }
    set channel($t,sd) $sd_nets
    set channel($t,gate) $gate_nets
}

# trunks for nets in more than one channel, and for every port
set seen {}
for {set t 0} {$t < $tier_count} {incr t} {
    foreach side {sd gate} {
        foreach net $channel($t,$side) {lappend seen $net}
    }
}
set trunk_nets {}
foreach net [lsort -unique $seen] {
    if {[llength [lsearch -all $seen $net]] > 1 || $net in $ports} {
        lappend trunk_nets $net
    }
}
set index 0
foreach net $trunk_nets {
    set trunk($net) [expr {0.5 + $index * $trunk_pitch}]
    incr index
}
set left [expr {0.5 + $index * $trunk_pitch + 2.0}]

# tier heights, bottom up
set y 0.0
for {set t 0} {$t < $tier_count} {incr t} {
    set lo 0.0
    set hi 0.0
    foreach name [lindex $tiers $t] {
        set lo [expr {min($lo, $cell($name,lo))}]
        set hi [expr {max($hi, $cell($name,hi))}]
    }
    set count [llength $channel($t,sd)]
    set origin [expr {$y + ($count - 1) * $pitch + 0.5 - $lo}]
    set tier_y($t) $origin
    set first [expr {$origin + $lo - 0.5}]
    set index 0
    foreach net $channel($t,sd) {
        set track($t,sd,$net) [expr {$first - $index * $pitch}]
        incr index
    }
    set first [expr {$origin + $hi + 0.5}]
    set index 0
    foreach net $channel($t,gate) {
        set track($t,gate,$net) [expr {$first + $index * $pitch}]
        incr index
    }
    set y [expr {$first + ($index - 1) * $pitch + 0.9}]
}
set top $y

# cells, left to right in each tier
for {set t 0} {$t < $tier_count} {incr t} {
    set x $left
    foreach name [lindex $tiers $t] {
        set cx [expr {$x + $cell($name,half)}]
        set cell($name,x) $cx
        place $name $cell($name,device) $cell($name,orient) $cx $tier_y($t) {*}$cell($name,params)
        set x [expr {$cx + $cell($name,half) + $cell_gap}]
    }
}

# Source and drain columns drop in metal1 to metal2 tracks in the channel below their tier,
# gates rise to tracks in the channel above, and metal3 trunks on the left join the channels.
proc extend {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

for {set t 0} {$t < $tier_count} {incr t} {
    foreach name [lindex $tiers $t] {
        set cx $cell($name,x)
        set cy $tier_y($t)
        foreach tap $cell($name,down) {
            lassign $tap x0 y0 net layer dx ring
            set x [expr {$cx + $x0}]
            set y [expr {$cy + $y0}]
            set ty $track($t,sd,$net)
            if {$ring ne ""} {mcon_at $x [expr {$cy + $ring}]}
            if {$layer eq "m3"} {
                rect m3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $y
                via_at 2 $x $ty
            } else {
                if {$dx != 0} {
                    set jog [expr {$cy + $cell($name,ring) - 0.4}]
                    rect m1 [expr {$x - 0.115}] $jog [expr {$x + 0.115}] $y
                    rect m1 [expr {min($x, $x + $dx) - 0.115}] [expr {$jog - 0.115}] \
                        [expr {max($x, $x + $dx) + 0.115}] [expr {$jog + 0.115}]
                    set x [expr {$x + $dx}]
                    set y $jog
                }
                rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $y
                via_at 1 $x $ty
            }
            extend $t,sd,$net $x
        }
        foreach tap $cell($name,up) {
            lassign $tap x0 y0 net layer dx
            set x [expr {$cx + $x0}]
            set y [expr {$cy + $y0}]
            set ty $track($t,gate,$net)
            if {$layer eq "m4"} {
                rect m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$ty + 0.2}]
                via_at 3 $x $ty
                via_at 2 $x $ty
                rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
            } else {
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
                via_at 1 $x $ty
            }
            extend $t,gate,$net $x
        }
    }
}

# resistor segments in series, jumpers alternating at the two ends
set rx $cell(rstring,x)
set ry $tier_y([expr {$tier_count - 1}])
for {set i 0} {$i < $segments - 1} {incr i} {
    set end [expr {$i % 2 == 0 ? -38.5 : 38.5}]
    set y_hi [expr {$ry + $bar0 - $i * 0.83 + 0.125}]
    set y_lo [expr {$ry + $bar0 - ($i + 1) * 0.83 - 0.125}]
    rect m1 [expr {$rx + $end - 0.15}] $y_lo [expr {$rx + $end + 0.15}] $y_hi
}

# tracks, then trunks with their vias
foreach key [array names span] {
    lassign [split $key ,] t side net
    lassign $span($key) lo hi
    if {[info exists trunk($net)]} {
        set lo [expr {min($lo, $trunk($net))}]
        set hi [expr {max($hi, $trunk($net))}]
    }
    set ty $track($t,$side,$net)
    rect m2 [expr {$lo - 0.2}] [expr {$ty - 0.15}] [expr {$hi + 0.2}] [expr {$ty + 0.15}]
    if {[info exists trunk($net)]} {
        via_at 2 $trunk($net) $ty
        lappend trunk_y($net) $ty
    }
}
foreach net $trunk_nets {
    set ys [lsort -real $trunk_y($net)]
    set x $trunk($net)
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.2}] \
        [expr {[lindex $ys end] + 0.4}]
}

# port labels on the trunks
foreach net $ports {
    set ys [lsort -real $trunk_y($net)]
    set x $trunk($net)
    set y [lindex $ys 0]
    box values [snap5 [expr {$x - 0.2}]] [snap5 [expr {$y - 0.2}]] \
        [snap5 [expr {$x + 0.2}]] [snap5 [expr {$y + 0.2}]]
    label $net c m3
    port make
}

select top cell
puts "bm_comp: [box values] (um)"
gds write $out/bm_comp.gds
quit -noprompt
