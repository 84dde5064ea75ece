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
set gap 1.5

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

# Channels are listed bottom up, one metal2 track a name. A net listed twice has a lower
# track for the gates of the tier below and an upper one for the columns of the tier above.
proc channel {name nets} {
    global y pitch track
    set y [expr {$y + 0.5}]
    foreach net $nets {
        if {![info exists track($name,$net)]} {set track($name,$net) $y}
        set track($name,$net,up) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch}]
}

# A tier's rows sit on one line, deep enough below it for its deepest row (kind, w).
proc tier {below above kind w} {
    global y line rule tier_hi tier_below tier_above
    set r $rule($kind)
    set line [expr {$y + 0.5 + $w / 2.0 + [dict get $r shift] + [dict get $r box_lo]}]
    set tier_hi $line
    set tier_below $below
    set tier_above $above
}

proc end_tier {} {
    global y tier_hi
    set y $tier_hi
}

# One generator row of nf fingers at the cursor: cols names the nf+1 diffusion columns and
# gates the fingers. Columns drop to the channel below, gates rise to the channel above, and
# a column named "-" is left inside the row. The outer fingers of a matched row are dummies
# with every terminal on one net, so LVS drops them.
proc row {name device kind w l cols gates {centre ""}} {
    global rule cursor gap line tier_hi tier_below tier_above taps at
    set r $rule($kind)
    set nf [llength $gates]
    set p [expr {$l + 0.29}]
    set shift [dict get $r shift]
    set diff_lo [expr {-$w / 2.0 - $shift}]
    set diff_x [expr {$nf * $p / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + [dict get $r gate] - $shift}]
    set half [expr {$diff_x + [dict get $r box_x]}]
    set cx [expr {$centre eq "" ? $cursor + $half : $centre}]
    set cy $line
    place $name $device "" $cx $cy w $w l $l nf $nf guard 1 topc 1 botc 0
    set at($name) $cx
    set tier_hi [expr {max($tier_hi, $cy + $pad + [dict get $r box_hi])}]

    # The guard ring is tied where a column of its own net crosses it, or else by a short
    # drop at its lower left.
    set ring [expr {$cy + $diff_lo - [dict get $r ring_y]}]
    set tie [expr {$kind eq "p" ? "vdd" : "vss"}]
    set tied 0

    # narrow single devices step their columns outwards, below the ring, to clear each
    # other's vias
    set step 0
    if {$nf == 1 && $p < 0.6} {set step 0.25}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $cols $k]
        if {$net eq "-"} continue
        set x [expr {$cx + ($k - $nf / 2.0) * $p}]
        set dx [expr {$k == 0 ? -$step : $step}]
        set contact ""
        if {$net eq $tie && !$tied} {
            set contact $ring
            set tied 1
        }
        lappend taps [list drop $tier_below $net $x [expr {$cy + $diff_lo + 0.2}] $dx $ring $contact]
    }
    if {!$tied} {
        set x [expr {$cx - $diff_x - [dict get $r ring_x]}]
        lappend taps [list drop $tier_below $tie $x $ring 0 $ring $ring]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + ($i + 0.5 - $nf / 2.0) * $p}]
        lappend taps [list rise $tier_above [lindex $gates $i] $x [expr {$cy + $pad}]]
    }
    set cursor [expr {$cx + $half + $gap}]
}

set taps {}
set y 0.0

# left trunks, the first-stage nets between rails
set trunks {vdd 0.5 nbias 1.5 vss 2.5 inp 3.5 inn 4.5 vss 5.5 trim_l 6.5 trim_r 7.5 vdd 8.5}
set left 10.5

# The loads and their copies are two rows of 2/4 fingers, each row with L at one end and R
# at the other and the copies inside, so every device has its centroid at the middle of the
# pair of rows and neither side owns the row ends.
set loads_width [expr {2 * (10 * 4.29 / 2.0 + 0.145 + 0.69)}]
set centre [expr {$left + 1.0 + $loads_width / 2.0}]

# nfet tier: input pair, tail, steering, inverters, second-stage mirror
# Tracks below it: the first-stage nets at the top, a vss track under them, then the
# switching nets, which stay right of the first stage.
channel bottom {cmp down up hyst_enb out2 fold hsw vdd vss trim_l trim_r tail}
tier bottom first n 2.5

# The pair is one row of 2.5/2 fingers, D A A B B B B A A D, with its tail on the outer
# columns so the dummies sit on tail and add nothing to trim_l or trim_r.
set cursor [expr {$centre - (10 * 2.29 / 2.0 + 0.145 + 0.635)}]
row pair nfet_01v8_lvt n 2.5 2 {tail tail trim_l tail trim_r tail trim_r tail trim_l tail tail} \
    {tail inp inp inn inn inn inn inp inp tail}
set pair_left [expr {$at(pair) - 10 * 2.29 / 2.0 - 0.8}]
row tail nfet_01v8_lvt n 2 4 {vss tail vss} {nbias nbias}
row steer nfet_01v8_lvt n 1 0.5 {trim_l - hsw - trim_r} {up hyst_en hyst_en down}
set steer_right [expr {$at(steer) + 2 * 0.79}]
row ia_n nfet_01v8_lvt n 0.42 4 {up vss} {out2}
row ib_n nfet_01v8 n 0.42 0.15 {down vss} {up}
row ic_n nfet_01v8 n 0.84 0.15 {cmp vss} {down}
row hen_n nfet_01v8 n 0.42 0.15 {hyst_enb vss} {hyst_en}
row dump nfet_01v8_lvt n 1 0.5 {vdd hsw} {hyst_enb}

# Trunks of the second stage and the logic sit between the inverters and the mirror, which
# keeps out2, the second stage's high-impedance node, short.
set x $cursor
foreach net {out2 fold up down cmp hyst_enb hyst_en hsw} {
    lappend trunks $net $x
    set x [expr {$x + 1.0}]
}
set cursor [expr {$x + 0.5}]
row mirror nfet_01v8_lvt n 1 8 {vss vss fold vss out2 vss out2 vss fold vss vss} \
    {vss fold fold fold fold fold fold fold fold vss}
set right $cursor
end_tier

# first pfet tier: load row A, inverter pfets over their nfets, hold
# The pair's gate tracks sit between two vss tracks, the upper one a bare shield.
channel first {nbias vss tail inp inn vss hyst_enb hyst_en down up out2 fold cmp vdd trim_r trim_l}
tier first second p 2
set cursor [expr {$centre - $loads_width / 2.0}]
row loads_a pfet_01v8_lvt p 2 4 {vdd vdd trim_l vdd fold vdd out2 vdd trim_r vdd vdd} \
    {vdd trim_l trim_l trim_l trim_l trim_r trim_r trim_r trim_r vdd}
row ia_p pfet_01v8_lvt p 0.42 4 {up vdd} {out2} $at(ia_n)
row ib_p pfet_01v8 p 0.84 0.15 {down vdd} {up} $at(ib_n)
row ic_p pfet_01v8 p 1.68 0.15 {cmp vdd} {down} $at(ic_n)
row hen_p pfet_01v8 p 0.84 0.15 {hyst_enb vdd} {hyst_en} $at(hen_n)
row hold pfet_01v8_lvt p 0.42 1 {out2 vdd} {bias_ok}
set right [expr {max($right, $cursor)}]
set second_right $cursor
end_tier

# second pfet tier: load row B, error amplifier loads, bias detect pfets
channel second {vdd trim_r trim_l vdd out2 fold up down hyst_en bias_ok ota_d hgate det}
tier second third p 2
set cursor [expr {$centre - $loads_width / 2.0}]
row loads_b pfet_01v8_lvt p 2 4 {vdd vdd trim_r vdd out2 vdd fold vdd trim_l vdd vdd} \
    {vdd trim_r trim_r trim_r trim_r trim_l trim_l trim_l trim_l vdd}
set cursor [expr {$second_right + 1.0}]
row ota_ld pfet_01v8_lvt p 2 2 {ota_d vdd hgate} {ota_d ota_d}
row det_d pfet_01v8_lvt p 1 4 {det vdd} {det}
row det_m pfet_01v8_lvt p 2 4 {bias_ok vdd} {det}
set right [expr {max($right, $cursor)}]
end_tier

# nfet tier: error amplifier and bias detect over the loads, hysteresis mirror to the right
channel third {vdd trim_r trim_l vss ota_t ota_d det leak bias_ok hgate hmir hsw}
tier third fourth nvt 2
set cursor $left
row ota_in nfet_01v8_lvt n 2 2 {ota_d ota_t hgate} {vset inn}
row ota_tail nfet_01v8_lvt n 0.5 8 {ota_t vss} {nbias}
row det_n nfet_01v8_lvt n 0.5 4 {det vss} {nbias}
row leak_d nfet_01v8_lvt n 0.42 4 {leak vss} {leak}
row leak nfet_03v3_nvt nvt 0.42 0.5 {bias_ok leak} {vss}

# Hysteresis diode and sink, 1/20 fingers: dummy, D D S S D D, dummy. The sink's drain is
# shared by its own two fingers, so no dummy sits on the switched node.
row hmirror nfet_01v8_lvt n 1 20 {vss vss hmir vss hsw vss hmir vss vss} \
    {vss hmir hmir hmir hmir hmir hmir vss}
set right [expr {max($right, $cursor)}]
end_tier

# hysteresis source units over the mirror: dummy, U U C C U U, dummy
channel fourth {inn vss nbias leak hmir vset vdd}
tier fourth fifth p 2
set cursor [expr {$at(hmirror) - (8 * 20.29 / 2.0 + 0.145 + 0.69)}]
row hsource pfet_01v8_lvt p 2 20 {vdd vdd vset vdd hmir vdd vset vdd vdd} \
    {vdd hgate hgate hgate hgate hgate hgate vdd}
set right [expr {max($right, $cursor)}]
end_tier

# Hysteresis resistor: 32 segments of 75 um side by side, turned so that they run along x.
# The outer two are dummies tied to vss, and the 30 between them are joined in series by
# metal1 at alternate ends.
channel fifth {vdd hgate vss vset}
set segments 32
set bar0 [expr {($segments - 1) * 0.83 / 2.0}]
set y [expr {$y + 0.5}]
set line [expr {$y + max($bar0 + 0.95, 13.2)}]
set rx [expr {$left + 40.355}]
place rstring res_high_po_0p35 90 $rx $line l 75 nx $segments guard 1
foreach {x y0 net contact} [list 38.5 [expr {-$bar0}] vss "" -30 [expr {-$bar0 - 0.74}] vss ring] {
    set y1 [expr {$line + $y0}]
    lappend taps [list drop fifth $net [expr {$rx + $x}] $y1 0 $y1 [expr {$contact eq "" ? "" : $y1}]]
}

# series jumpers, the last one onto the bottom dummy
for {set i 1} {$i < $segments - 1} {incr i} {
    set end [expr {$i % 2 == 1 ? -38.5 : 38.5}]
    set y_hi [expr {$line + $bar0 - $i * 0.83 + 0.125}]
    set y_lo [expr {$line + $bar0 - ($i + 1) * 0.83 - 0.125}]
    rect m1 [expr {$rx + $end - 0.15}] $y_lo [expr {$rx + $end + 0.15}] $y_hi
}

# each dummy strapped end to end
foreach i [list 0 [expr {$segments - 1}]] {
    set ys [expr {$line + $bar0 - $i * 0.83}]
    rect m1 [expr {$rx - 38.65}] [expr {$ys - 0.125}] [expr {$rx + 38.65}] [expr {$ys + 0.125}]
}

# top dummy to the ring
set ys [expr {$line + $bar0}]
rect m1 [expr {$rx - 30.115}] $ys [expr {$rx - 29.885}] [expr {$ys + 0.74}]
mcon_at [expr {$rx - 30}] [expr {$ys + 0.74}]

# the vset end leaves in metal2 past the top dummy
set vset_x [expr {$rx + 38.5}]
set vset_y [expr {$ys - 0.83}]
via_at 1 $vset_x $vset_y
lappend taps [list m2rise sixth vset $vset_x $vset_y]

# Miller capacitor beside it, top plate on hgate
set cap 26
set mx [expr {$rx + 40.355 + $gap + $cap / 2.0 + 0.93}]
place xcc cap_mim_m3_1 "" $mx $line w $cap l $cap
lappend taps [list m4rise sixth hgate [expr {$mx - 1}] [expr {$line + $cap / 2.0 - 0.5}]]
lappend taps [list m3drop fifth vset $mx [expr {$line - $cap / 2.0}]]
set right [expr {max($right, $mx + $cap / 2.0 + 0.93 + $gap)}]
set y [expr {$line + max($bar0 + 0.95, $cap / 2.0 + 1.6)}]

channel sixth {vset hgate}

# right trunks
set x [expr {$right + 1.0}]
foreach net {hmir bias_ok det leak ota_d hgate vset} {
    lappend trunks $net $x
    set x [expr {$x + 1.0}]
}

# The pair's tail joins its two channels by a short trunk just left of the pair.
lappend trunks tail [expr {$pair_left - 0.5}]

# The steering row crosses both trim tracks over its whole width, so that hsw passes
# each of them once.
proc reach {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}
reach bottom,trim_l $steer_right
reach bottom,trim_r $steer_right
reach first,vss,$track(first,vss,up) $left
reach first,vss,$track(first,vss,up) $steer_right

# columns down and gates up, each to its own track
foreach tap $taps {
    lassign $tap kind chan net x y0 dx ring contact
    if {![info exists track($chan,$net)]} {error "no track for $net in channel $chan"}
    switch $kind {
        drop {
            set ty $track($chan,$net,up)
            if {$contact ne ""} {mcon_at $x $contact}
            if {$dx != 0} {
                set jog [expr {$ring - 0.4}]
                rect m1 [expr {$x - 0.115}] $jog [expr {$x + 0.115}] $y0
                rect m1 [expr {min($x, $x + $dx) - 0.115}] [expr {$jog - 0.115}] \
                    [expr {max($x, $x + $dx) + 0.115}] [expr {$jog + 0.115}]
                set x [expr {$x + $dx}]
                set y0 $jog
            }
            rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $y0
            via_at 1 $x $ty
        }
        rise {
            set ty $track($chan,$net)
            rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $ty
            via_at 1 $x $ty
        }
        m2rise {
            set ty $track($chan,$net)
            rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $ty
        }
        m3drop {
            set ty $track($chan,$net)
            rect m3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $y0
            via_at 2 $x $ty
        }
        m4rise {
            set ty $track($chan,$net)
            rect m4 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$ty + 0.2}]
            via_at 3 $x $ty
            via_at 2 $x $ty
            rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
        }
    }
    reach $chan,$net,[expr {$ty}] $x
}

# a net in more than one channel needs a trunk
foreach key [array names track] {
    lassign [split $key ,] chan net
    lappend channels_of($net) $chan
}
foreach net [array names channels_of] {
    if {[llength [lsort -unique $channels_of($net)]] > 1 && [lsearch $trunks $net] < 0} {
        error "no trunk for $net"
    }
}

# tracks in metal2, out to every trunk of their net
foreach key [array names span] {
    set parts [split $key ,]
    if {[llength $parts] < 3} continue
    lassign $parts chan net ty
    lassign $span($key) lo hi
    if {[info exists span($chan,$net)]} {
        lassign $span($chan,$net) extra_lo extra_hi
        set lo [expr {min($lo, $extra_lo)}]
        set hi [expr {max($hi, $extra_hi)}]
    }
    foreach {name x} $trunks {
        if {$name ne $net} continue
        set lo [expr {min($lo, $x)}]
        set hi [expr {max($hi, $x)}]
        via_at 2 $x $ty
        lappend trunk_y($net,$x) $ty
    }
    rect m2 [expr {$lo - 0.2}] [expr {$ty - 0.15}] [expr {$hi + 0.2}] [expr {$ty + 0.15}]
}

# trunks in metal3
foreach {net x} $trunks {
    if {![info exists trunk_y($net,$x)]} {error "trunk of $net at $x meets no track"}
    set ys [lsort -real $trunk_y($net,$x)]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.2}] \
        [expr {[lindex $ys end] + 0.4}]
}

# ports on the first trunk of their net
foreach net {vdd vss nbias inp inn hyst_en trim_l trim_r cmp} {
    foreach {name x0} $trunks {
        if {$name eq $net} {set x $x0; break}
    }
    set y0 [lindex [lsort -real $trunk_y($net,$x)] 0]
    box values [snap5 [expr {$x - 0.2}]] [snap5 [expr {$y0 - 0.2}]] \
        [snap5 [expr {$x + 0.2}]] [snap5 [expr {$y0 + 0.2}]]
    label $net c m3
    port make
}

select top cell
puts "bm_comp: [box values] (um)"
gds write $out/bm_comp.gds
quit -noprompt
