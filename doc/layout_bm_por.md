# bm_por layout

The coarse power-on reset is drawn by `layout/bm_por.tcl`, a Magic script that places the kit's
device generators and draws every wire itself. It is built from the project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_por.tcl

which writes `build/layout/bm_por.gds`. The picture `doc/layout_bm_por.png` comes from
`$PYTHON_EXE layout/png.py bm_por`.

![bm_por](layout_bm_por.png)

## Floorplan

The block is 111.2 um by 119.4 um (13,281 um2, `bm_por.area_um2` of the sign-off run below).
Coordinates below are in um of the block, with its lower edge at y = 0.

| Region | Content |
|---|---|
| left, y 3 to 104 | resistor row of 80 vertical res_high_po_0p35 bars at a 1.0 um pitch, from the left a dummy, the 55 bars of the tap divider (xrt1 and xrt2 interleaved), the 23 bars of xrd and a dummy |
| right, y 74 to 104 | comparison stacks, one column of twelve nfet_01v8 0.5/20 with metal2 tracks on both sides |
| right, y 38 to 72 | mirror, a column of four pfet_01v8_lvt 6/12 in one nwell |
| right edge | vss and vdd straps in metal3 over the full height |
| top, y 107 to 119 | logic band, from the bottom the vss shield rail, the nfet row, a five-track channel, the pfet row and the top vdd rail |

Every bar of the row is one generator cell, drawn with `l` and `guard 0`. The generator fixes
the width at 0.35 um (`wmax`), and its `nx` and `snake` options were not used, since `nx` draws
bars that are not joined and a snake is one device. The unit bar is 96 um long, so xrt1 is 15
bars, xrt2 is 39 bars and one of 86 um, and xrd is 22 bars and one of 88 um. The totals are
1440, 3830 and 2200 um, as in `ip/bm_por.spice`. The two shorter bars are the vss end of xrt2 and
the vd end of xrd, beside the dummies, and each dummy has the length of the bar next to it, so
the resistor implant outline steps down at the row's ends instead of leaving a notch between
full-length bars.

The bars are joined at alternate ends. xrt2 and xrd use metal1 straps just outside the bar ends,
and a strap of xrt2 passes outside the end of any xrt1 bar between its two bars. xrt1 uses metal2
jumpers on its own pads, over the xrt2 bars between. The vdd ends of xrt1 and xrd go down to a
metal1 vdd rail under the row. The vss end of xrt2 and both dummies, whose ends are strapped
together, go up to the shield rail. `tap` (the top of the last xrt1 bar and the first xrt2 bar)
and `vd` (the top of the last xrd bar) cross to the stacks in metal3.

In the stack column each device has its stripes on metal1 stubs out to metal2 tracks on either
side, and its gate on one of two metal2 gate lines over the column, `vd` at 3 um left of the
centre and `tap` at 3 um right. A ptap rail lies under every slot and above the top one, and all
of them run right to the vss strap. The mirror has an ntap rail under every row and above the
top one, tied to the vdd strap, and one nwell over all four devices.

The logic devices each have their own guard ring. The nfets stand on the shield rail with their
rings tied to it, and the pfets hang from the top vdd rail with their gates towards the channel.
Each nfet sits 1.9 um left of its pfet, so no pin of one row lines up with a pin of the other, and
every pin drops in metal2 to a metal1 track of its net. Nets whose runs do not overlap share a
track (sp1 and tp1, sn1 and tn1, low and hold, level and por_ok). The capacitor xcd stands at the
left end of the band, and its gate reaches the `dly` track by a metal2 jog.

## Ports

| Port | Edge | Layer | Place |
|---|---|---|---|
| vdd | right | metal3 | strap from x = 110.8 to 111.6, from the bottom edge to the top edge, labelled at its top end |
| vss | right | metal3 | strap from x = 109.6 to 110.4, from the bottom edge to the top edge, labelled at its top end |
| por_ok | top | metal2 | 0.2 um wire at x = 34.56, ending on the top edge at y = 119.4 |

The top level can strap vdd and vss anywhere along the right edge. The vss strap lies inside the
vdd strap, so a metal3 wire from the right reaches vdd only, and vss is reached from metal4 or
from the straps' ends on the top and bottom edges. The inner nets `tap`, `vd`, `level` and `dly`
carry labels, so that `bench/por.sp` probes them on the extracted block.

## Matching

The tap divider takes positions 0 to 54 of the row (bars 1 to 55). xrt1 is on positions 1, 5, 9,
12, 16, 20, 23, 27, 31, 34, 38, 42, 45, 49 and 53, spread over the whole divider and symmetric
about position 27, and xrt2 is on the other 40. Each set is then symmetric about position 27, so a
linear gradient across the row moves both devices alike and leaves the ratio. Read from the
written GDS, the bars of both devices average x = 29.5 um. Weighted by length, xrt2 sits at
29.57 um, 0.07 um off, because its 86 um bar is at position 0. No xrt1 bar has another xrt1 bar
beside it. xrd keeps its own 23 bars at the right of the row, next to the stacks it feeds.

The stack column holds the two four-high stacks and the diode pair in one orientation, with the
tap stack and the diode-fed stack interleaved about one centre.

| Slot (from the bottom) | y (um) | Device |
|---|---|---|
| 11 | 101.4 | dummy |
| 10 | 99.0 | xmc4 |
| 9 | 96.6 | xmm4 |
| 8 | 94.2 | xmc3 |
| 7 | 91.8 | xmm3 |
| 6 | 89.4 | xmd2 |
| 5 | 87.0 | xmd1 |
| 4 | 84.6 | xmm2 |
| 3 | 82.2 | xmc2 |
| 2 | 79.8 | xmm1 |
| 1 | 77.4 | xmc1 |
| 0 | 75.0 | dummy |

The tap stack (xmc, slots 1, 3, 8, 10), the diode-fed stack (xmm, slots 2, 4, 7, 9) and the
diode (xmd, slots 5, 6) all have their centroid at slot 5.5 (y = 88.2 um), which the GDS confirms
for the placed devices. The dummies have gate, drain and source on their ptap rail.

The mirror column is, from the bottom, a dummy, xp1, xp2 and a dummy, all in one orientation at
an 8 um pitch, with xp1 and xp2 side by side between the dummies. The dummies have all terminals
on vdd. The pair's gates are joined by a metal2 line at the column's centre.

`level` and `tap` are high-impedance nodes. The whole logic band is above the vss shield rail,
and `tap` and `vd` run in metal3 below it. The only logic nets near `level` are the gates and the
sp1, sn1 and low tracks of the first Schmitt trigger, which `level` drives. `por_ok` is near the
left end of the band, 49 um from the level riser.

## Sign-off

The figures below are from `signoff run signoff/bm_por.toml -j 2` (signoff 1.6c) on the layout
written by the script, with the row on the extracted bm_por.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | pass, no violation |
| LVS | pass (32 devices and 21 nets a side, after the series bars merge and the dummies drop) |
| extraction (capacitance only) | pass, 339 fF of wiring (`bm_por.wiring_fF`) |
| area (`bm_por.area_um2`) | 13,281 um2 |
| lock | the copied limits match the locked ones |
| por_falling_threshold at tt (extracted bm_por) | 1.2101 V, pass |
| same at ss_cold | 1.2466 V, pass |
| same at ff_hot | 1.1656 V, pass |
| verdict | SIGNOFF PASS |

Density and antenna rules were not run (the tool runs neither on a block like this), and the row
has no mismatch samples.

## Threshold on the schematic and on the layout

The schematic figures come from `signoff sim signoff/bm_por.toml por --corner C --schematic`,
and the extracted ones from the sign-off run above.

| Figure (V) | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| falling threshold (`fall_v`) | 1.2196 | 1.2101 | 1.2556 | 1.2466 | 1.1757 | 1.1656 |
| rising release (`rise_v`) | 1.2500 | 1.2527 | 1.2858 | 1.2895 | 1.2067 | 1.2088 |

The layout lowers the falling threshold by 9.0 to 10.1 mV at every corner. Two reruns of the tt
decks split the shift. The tt deck of `signoff sim signoff/bm_por.toml por --corner tt` gave
1.2163 V with every wiring capacitor removed from its `cells.spice`, and the same with only the
capacitors on `level` removed. The tt deck of the `--schematic` run gave 1.2162 V with xrt1,
xrt2 and xrd split into the drawn bars. So 3.4 mV comes from the bars themselves, since the kit's
model gives each bar its own end resistance (590 ohm) and its own voltage coefficient, and 6.1 mV
from the 11.8 fF of wiring on `level`, which slows the comparator's output on the bench's
1.8 mV/us fall. Most of that wiring is the 54 um metal2 riser that joins the mirror, the stack and
the Schmitt trigger. The two tall columns set its length, and a shorter riser would need the
mirror beside the stacks and a wider block. The other high-impedance nodes do not matter here.
The tt deck with the capacitors on `tap` (40.6 fF) or on `vd` (50.5 fF) removed gave 1.2107 V
and 1.2103 V.

## Notes

**Implant outline at the short bars.** Each bar's resistor implant is 1.27 um wide, so at the
1.0 um pitch the implants of neighbouring bars merge. A short bar between two full-length bars
would leave a 0.73 um wide notch above it. The short bars are therefore at the row's ends, and
each dummy takes the length of its neighbour.

**Extraction warnings.** Magic reports seven warnings when it extracts the block. They sit on
the six dummies and on xcd, whose source and drain are both vss, and LVS matches with them.
