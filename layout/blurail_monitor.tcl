# blurail_monitor layout: the seven blocks and their wiring, written to build/layout as GDS and LEF

file mkdir build/layout
drc off

# Device cells of the same name differ between blocks, so each block's duplicates are renamed
# as they are read.
gds unique yes
foreach block {bm_ref bm_div bm_calsw bm_comp bm_dac bm_por bm_out} {
    gds read build/layout/$block.gds
}

load blurail_monitor -force
snap internal

# drawing procedures, all coordinates in um
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# one block with its own origin at (x, y), turned by orient
proc block {name orient x y} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $name child 0 0 parent [u $x] [u $y]
    } else {
        getcell $name $orient child 0 0 parent [u $x] [u $y]
    }
    identify x$name
    select clear
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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

proc hwire {layer x1 x2 y {w 0.4}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# metal4 riser from a metal3 track at y1 to one at y2, a via at each end
proc riser {x y1 y2} {
    via3 $x $y1
    vwire metal4 $x $y1 $y2
    via3 $x $y2
}

# substrate tie under a metal3 strap
proc ptap_row {x1 x2 y step} {
    rect psubstratepdiff [expr {$x1 - 0.13}] [expr {$y - 0.305}] [expr {$x2 + 0.13}] [expr {$y + 0.305}]
    rect psubstratepcontact $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.175}]
    rect locali [expr {$x1 - 0.1}] [expr {$y - 0.175}] [expr {$x2 + 0.1}] [expr {$y + 0.175}]
    rect viali $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.175}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.275}] [expr {$x2 + 0.2}] [expr {$y + 0.275}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + $step}]} {
        via1 $x $y
        via2 $x $y
    }
}

# A via stack that meets no other metal3 gets this pad, or it breaks the metal3 area rule.
proc m3pad {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# substrate tie under a metal4 strap
proc ptap_column {x y1 y2 step} {
    rect psubstratepdiff [expr {$x - 0.305}] [expr {$y1 - 0.13}] [expr {$x + 0.305}] [expr {$y2 + 0.13}]
    rect psubstratepcontact [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
    rect locali [expr {$x - 0.175}] [expr {$y1 - 0.1}] [expr {$x + 0.175}] [expr {$y2 + 0.1}]
    rect viali [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
    rect metal1 [expr {$x - 0.275}] [expr {$y1 - 0.2}] [expr {$x + 0.275}] [expr {$y2 + 0.2}]
    for {set y [expr {$y1 + 1.0}]} {$y < $y2 - 0.5} {set y [expr {$y + $step}]} {
        via1 $x $y
        via2 $x $y
        via3 $x $y
        m3pad $x $y
    }
}

# floorplan, block origins in um
set width 461.0
set height 380.0
set ref_x 8.3
set ref_y 35.0
set dac_x 6.0
set dac_y 99.0
set comp_x 223.0
set comp_y 106.0
set calsw_x 204.6
set axis [expr {$comp_y + 14.88}]
set div_x 459.0
set div_y 3.0
set out_x 305.6
set out_y 20.0
set por_x 5.6
set por_y 234.0

block bm_ref "" $ref_x $ref_y
block bm_dac "" $dac_x $dac_y
block bm_comp "" $comp_x $comp_y
# bm_calsw stands upside down, so that inp lies below inn as on bm_comp's spines.
block bm_calsw v $calsw_x $axis
# bm_div is mirrored, so that its tap port faces bm_ref and the logic column.
block bm_div h $div_x $div_y
block bm_out "" $out_x $out_y
block bm_por "" $por_x $por_y

# block ports in um of the macro
foreach {net y} {vref 4.0 nbias 4.8 vss 5.6 ref_ok 8.8 vdd 14.4} {
    set ref($net) [expr {$ref_y + $y}]
}
set dac_bottom [expr {$dac_y + 0.3}]
set dac_top [expr {$dac_y + 132.0}]
foreach {net x} {vss 160.0 vdd 161.2 trim_l 162.4 trim_r 163.6 dac0 164.8 dac1 166.0 dac2 167.2
                 dac3 168.4 dac4 169.6 cal_en 170.8 vset 172.0 ota_d 173.2 nbias 174.4 vref 175.6} {
    set spine($net) [expr {$dac_x + $x}]
}
foreach {net x} {vdd 0.5 nbias 1.5 vss 2.5 inp 3.5 inn 4.5 vss2 5.5 trim_l 6.5 trim_r 7.5 vdd2 8.5
                 cmp 91.075 hyst_en 93.075} {
    set comp($net) [expr {$comp_x + $x}]
}
set comp_bottom [expr {$comp_y + 0.1}]

# strip under the comparator band
set strip(vss_low) 88.0
set strip(dac0) 89.2
set strip(dac1) 90.0
set strip(dac2) 90.8
set strip(dac3) 91.6
set strip(dac4) 92.4
set strip(cal_en) 93.2
set strip(por_ok) 94.0
set strip(vss) 95.0
set strip(tap) 96.0
set strip(vdd) 97.2

# logic column right of bm_ref
set column(dac0) 300.6
set column(dac1) 301.4
set column(dac2) 302.2
set column(dac3) 303.0
set column(dac4) 303.8
set column(cal_en) 304.6
set column(cal_done) [expr {$out_x + 1.2}]
set column(cmp) [expr {$out_x + 4.0}]
set column(ref_ok) [expr {$out_x + 6.8}]
set column(por_ok) [expr {$out_x + 9.6}]
set column(rst_n) [expr {$out_x + 18.3}]
set column(vss) 325.0
set column(tap) 325.8

# left edge
set left_vss 3.0
set left_por_ok 1.4

# supply straps in the strip
hwire metal3 0.0 299.0 $strip(vss_low) 1.0
ptap_row 6.0 297.0 $strip(vss_low) 5.0
hwire metal3 0.0 330.2 $strip(vdd) 1.0
hwire metal3 $spine(vss) [expr {$column(vss) + 0.2}] $strip(vss) 0.6

vwire metal4 $left_vss 2.0 356.5 1.0
ptap_column $left_vss 4.0 354.0 10.0
via3 $left_vss $strip(vss_low)

# bm_dac supply, vref and nbias
riser $spine(vss) $ref(vss) $strip(vss_low)
vwire metal4 $spine(vss) $strip(vss_low) [expr {$dac_bottom + 0.2}]
via3 $spine(vss) $strip(vss)
via3 $spine(vdd) $strip(vdd)
vwire metal4 $spine(vdd) $strip(vdd) [expr {$dac_bottom + 0.2}]
via3 $spine(nbias) $ref(nbias)
vwire metal4 $spine(nbias) $ref(nbias) [expr {$dac_bottom + 0.2}]
via3 $spine(vref) $ref(vref)
vwire metal4 $spine(vref) $ref(vref) [expr {$dac_bottom + 0.2}]

# vss between cal_en and nbias
set shield_x [expr {$spine(cal_en) + 1.8}]
vwire metal4 $shield_x 92.6 [expr {$dac_bottom - 0.5}]
via3 $shield_x $strip(vss)

# code and cal_en, bm_dac to the pins
foreach net {dac0 dac1 dac2 dac3 dac4 cal_en} {
    via3 $spine($net) $strip($net)
    vwire metal4 $spine($net) $strip($net) [expr {$dac_bottom + 0.2}]
    hwire metal3 [expr {$spine($net) - 0.2}] [expr {$column($net) + 0.2}] $strip($net) 0.34
    via3 $column($net) $strip($net)
    vwire metal4 $column($net) 0.0 $strip($net)
}

# bm_comp supply and nbias
riser $comp(vdd) $ref(vdd) [expr {$comp_y + 4.6}]
via3 $comp(vdd) $strip(vdd)
riser $comp(vss) $ref(vss) [expr {$comp_y + 5.2}]
via3 $comp(vss) $strip(vss_low)
via3 $comp(vss) $strip(vss)
riser $comp(nbias) $ref(nbias) [expr {$comp_y + 12.1}]

# bm_calsw cal_en, vref and tap
set calsw_right [expr {$calsw_x + 16.4}]
set cal_en_x [expr {$calsw_x + 5.8}]
riser $cal_en_x $strip(cal_en) [expr {$axis - 20.4}]

set vref_x 200.6
riser $vref_x $ref(vref) $axis
hwire metal3 [expr {$vref_x - 0.2}] [expr {$calsw_x + 0.2}] $axis 0.34

# vss between the vref and tap risers
vwire metal4 [expr {$vref_x + 1.0}] $strip(vss) [expr {$axis - 13.4}]
via3 [expr {$vref_x + 1.0}] $strip(vss)

set tap_x [expr {$vref_x + 2.0}]
riser $tap_x $strip(tap) [expr {$axis - 14.2}]
hwire metal3 [expr {$tap_x - 0.2}] [expr {$calsw_x + 0.2}] [expr {$axis - 14.2}] 0.34

# tap from bm_div
set div_left [expr {$div_x - 131.8}]
set div_tap_y [expr {$div_y + 36.0}]
hwire metal2 $column(tap) [expr {$div_left + 0.2}] $div_tap_y 0.32
via2 $column(tap) $div_tap_y
via3 $column(tap) $div_tap_y
m3pad $column(tap) $div_tap_y
vwire metal4 $column(tap) $div_tap_y $strip(tap)
via3 $column(tap) $strip(tap)
hwire metal3 [expr {$tap_x - 0.2}] [expr {$column(tap) + 0.2}] $strip(tap) 0.34

# vss between column and tap
via3 $column(vss) $strip(vss)
vwire metal4 $column(vss) [expr {$div_y + 0.4}] $strip(vss)
via3 $column(vss) [expr {$div_y + 0.4}]
hwire metal3 $column(vss) [expr {$div_left + 0.4}] [expr {$div_y + 0.4}] 0.8
via3 $column(vss) [expr {$out_y + 0.3}]
hwire metal3 [expr {$out_x + 18.4}] $column(vss) [expr {$out_y + 0.3}] 0.6

# vdd to bm_out and bm_div
set out_vdd_x [expr {$out_x + 12.8}]
riser $out_vdd_x $strip(vdd) [expr {$out_y + 11.4}]
set div_vdd_x [expr {$div_left + 3.0}]
riser $div_vdd_x $strip(vdd) [expr {$div_y + 72.2}]

# input pair, bm_calsw to bm_comp
# net, offset from the axis, width, and the spine the line runs to
set pair_via [expr {$comp_x - 1.0}]
foreach {net dy w end} {vss -1.6 0.4 vss2 inp -0.8 0.34 inn vss 0.0 0.34 vss2 inn 0.8 0.34 inn vss 1.6 0.4 vss2} {
    set y [expr {$axis + $dy}]
    hwire metal3 $calsw_right [expr {$pair_via + 0.2}] $y $w
    via3 $pair_via $y
    hwire metal4 $pair_via [expr {$comp($end) + 0.2}] $y
    if {$net eq "vss"} {
        via3 $comp(vss) $y
        via3 $comp(vss2) $y
    } else {
        via3 $comp($net) $y
    }
}

# trim pair, bm_dac to bm_comp
# The run holds vss, trim_r, trim_l and vss from the inside out, and each line turns inside the
# one beside it, so that none crosses another.
set trim_top(vss_in) [expr {$dac_top + 1.2}]
set trim_top(trim_r) [expr {$dac_top + 2.0}]
set trim_top(trim_l) [expr {$dac_top + 2.8}]
set trim_top(vss_out) [expr {$dac_top + 3.6}]
set trim_down(vss_in) 220.0
set trim_down(trim_r) 220.8
set trim_down(trim_l) 221.6
set trim_down(vss_out) 222.4
set trim_in(vss_in) [expr {$comp_y + 36.2}]
set trim_in(trim_r) [expr {$comp_y + 37.0}]
set trim_in(trim_l) [expr {$comp_y + 37.8}]
set trim_in(vss_out) [expr {$comp_y + 38.6}]

vwire metal4 $spine(trim_l) [expr {$dac_top - 0.2}] [expr {$trim_top(trim_l) + 0.2}]
vwire metal4 $spine(trim_r) [expr {$dac_top - 0.2}] [expr {$trim_top(trim_r) + 0.2}]
set trim_start(trim_l) [expr {$spine(trim_l) - 0.2}]
set trim_start(trim_r) [expr {$spine(trim_r) - 0.2}]
set trim_start(vss_in) [expr {$spine(trim_r) + 0.7}]
set trim_start(vss_out) [expr {$spine(vss) - 0.2}]
foreach net {vss_in trim_r trim_l vss_out} {
    hwire metal4 $trim_start($net) [expr {$trim_down($net) + 0.2}] $trim_top($net)
    vwire metal4 $trim_down($net) [expr {$trim_in($net) - 0.2}] [expr {$trim_top($net) + 0.2}]
}
hwire metal4 [expr {$trim_down(vss_in) - 0.2}] [expr {$comp(vss2) + 0.2}] $trim_in(vss_in)
hwire metal4 [expr {$trim_down(vss_out) - 0.2}] [expr {$comp(vss2) + 0.2}] $trim_in(vss_out)
foreach net {vss_in vss_out} {
    via3 $comp(vss) $trim_in($net)
    via3 $comp(vss2) $trim_in($net)
}
# trim_r runs on past its via, so that both lines are 154.1 um long.
hwire metal4 [expr {$trim_down(trim_l) - 0.2}] [expr {$comp(trim_l) + 0.2}] $trim_in(trim_l)
via3 $comp(trim_l) $trim_in(trim_l)
hwire metal4 [expr {$trim_down(trim_r) - 0.2}] [expr {$comp(trim_r) + 1.2}] $trim_in(trim_r)
via3 $comp(trim_r) $trim_in(trim_r)

# outer shield to bm_dac's vss
vwire metal4 $spine(vss) [expr {$dac_top - 0.2}] [expr {$trim_top(vss_out) + 0.2}]

# bm_por supply
set por_vss_x [expr {$por_x + 110.0}]
set por_vdd_x [expr {$por_x + 111.2}]
set por_feed(vss) [expr {$dac_top + 1.0}]
set por_feed(vdd) [expr {$dac_top + 1.8}]
via3 $spine(vss) $por_feed(vss)
hwire metal3 [expr {$por_vss_x - 0.2}] [expr {$spine(vss) + 0.2}] $por_feed(vss)
vwire metal3 $por_vss_x [expr {$por_feed(vss) - 0.2}] [expr {$por_y + 0.3}]
vwire metal4 $spine(vdd) [expr {$dac_top - 0.2}] [expr {$por_feed(vdd) + 0.2}]
via3 $spine(vdd) $por_feed(vdd)
hwire metal3 [expr {$por_vdd_x - 0.2}] [expr {$spine(vdd) + 0.2}] $por_feed(vdd) 0.34
vwire metal3 $por_vdd_x [expr {$por_feed(vdd) - 0.17}] [expr {$por_y + 0.3}]

# bm_calsw supply
set calsw_top [expr {$axis + 16.8}]
set calsw_vss_x [expr {$calsw_x + 1.0}]
set calsw_vdd_x [expr {$calsw_x + 2.0}]
vwire metal4 $calsw_vdd_x [expr {$calsw_top - 0.2}] [expr {$calsw_top + 0.8}] 0.6
via3 $calsw_vdd_x [expr {$calsw_top + 0.6}]
hwire metal3 [expr {$calsw_vdd_x - 0.2}] [expr {$comp(vdd) + 0.2}] [expr {$calsw_top + 0.6}] 0.34
vwire metal4 $calsw_vss_x [expr {$calsw_top - 0.2}] [expr {$calsw_top + 1.8}] 0.6
hwire metal4 [expr {$calsw_vss_x - 0.3}] [expr {$comp(vss) + 0.2}] [expr {$calsw_top + 1.6}]
via3 $comp(vss) [expr {$calsw_top + 1.6}]

# cmp and cal_done
set jog(cmp) 80.0
set jog(cal_done) 78.4
via3 $comp(cmp) [expr {$comp_bottom + 0.9}]
vwire metal4 $comp(cmp) $jog(cmp) [expr {$comp_bottom + 1.1}]
via3 $comp(hyst_en) [expr {$comp_y + 16.5}]
vwire metal4 $comp(hyst_en) $jog(cal_done) [expr {$comp_y + 16.7}]
foreach {net from} [list cmp $comp(cmp) cal_done $comp(hyst_en)] {
    via3 $from $jog($net)
    hwire metal3 [expr {$column($net) - 0.2}] [expr {$from + 0.2}] $jog($net)
    via3 $column($net) $jog($net)
    vwire metal4 $column($net) 0.0 $jog($net)
}
via3 $column(cmp) [expr {$out_y + 6.0}]
via3 $column(cal_done) [expr {$out_y + 6.8}]

# ref_ok
hwire metal3 [expr {$ref_x + 288.8}] [expr {$column(ref_ok) + 0.2}] $ref(ref_ok)
via3 $column(ref_ok) $ref(ref_ok)
vwire metal4 $column(ref_ok) 0.0 $ref(ref_ok)
via3 $column(ref_ok) [expr {$out_y + 5.2}]

# por_ok round the left edge
set por_ok_x [expr {$por_x + 34.555}]
set por_top [expr {$por_y + 119.4}]
set por_ok_run [expr {$por_top + 1.6}]
vwire metal2 $por_ok_x [expr {$por_top - 0.2}] [expr {$por_ok_run + 0.2}] 0.26
via2 $por_ok_x $por_ok_run
hwire metal3 [expr {$left_por_ok - 0.2}] [expr {$por_ok_x + 0.2}] $por_ok_run 0.34
via3 $left_por_ok $por_ok_run
vwire metal4 $left_por_ok $strip(por_ok) $por_ok_run
via3 $left_por_ok $strip(por_ok)
hwire metal3 [expr {$left_por_ok - 0.2}] [expr {$column(por_ok) + 0.2}] $strip(por_ok) 0.34
via3 $column(por_ok) $strip(por_ok)
vwire metal4 $column(por_ok) 0.0 $strip(por_ok)
via3 $column(por_ok) [expr {$out_y + 4.4}]

# rst_n
via3 $column(rst_n) [expr {$out_y + 5.6}]
vwire metal4 $column(rst_n) 0.0 [expr {$out_y + 5.6}]

# trim3 to trim0
foreach {net x} {trim3 3.55 trim2 4.95 trim1 6.35 trim0 7.75} {
    set trim_pin($net) [expr {$div_left + $x}]
    vwire metal2 $trim_pin($net) 0.0 [expr {$div_y + 0.4}] 0.37
}

# names of the inner nets
proc name_net {net layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
}
name_net vref metal4 $vref_x 70.0
name_net nbias metal4 $comp(nbias) 70.0
name_net tap metal3 260.0 $strip(tap)
name_net inp metal3 [expr {$calsw_right + 0.5}] [expr {$axis - 0.8}]
name_net inn metal3 [expr {$calsw_right + 0.5}] [expr {$axis + 0.8}]
name_net trim_l metal4 $trim_down(trim_l) 190.0
name_net trim_r metal4 $trim_down(trim_r) 190.0

# ports, in the order of the subcircuit
proc port_label {net layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make
}
port_label vdd metal3 0.0 [expr {$strip(vdd) - 0.5}] 0.5 [expr {$strip(vdd) + 0.5}]
port_label vss metal3 0.0 [expr {$strip(vss_low) - 0.5}] 0.5 [expr {$strip(vss_low) + 0.5}]
foreach net {trim3 trim2 trim1 trim0} {
    port_label $net metal2 [expr {$trim_pin($net) - 0.185}] 0.0 [expr {$trim_pin($net) + 0.185}] 0.4
}
foreach net {rst_n por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0 cal_done} {
    port_label $net metal4 [expr {$column($net) - 0.2}] 0.0 [expr {$column($net) + 0.2}] 0.4
}

# outline, with the reserve above bm_comp
property FIXED_BBOX "0 0 [u $width] [u $height]"

select top cell
gds write build/layout/blurail_monitor.gds
lef write build/layout/blurail_monitor.lef -hide
quit -noprompt
