# blurail_monitor top level layout

The analog macro is drawn by `layout/blurail_monitor.tcl`, a Magic script that places the seven
drawn blocks as they are and draws every net between them by hand. It is built from the
project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blurail_monitor.tcl

after the seven block GDS files exist, and `make layout` runs it after them. It writes
`build/layout/blurail_monitor.gds` and the LEF abstract `build/layout/blurail_monitor.lef`
(`lef write -hide`, pins on their port metal and everything else as obstruction). The picture
`doc/layout_blurail_monitor.png` comes from `$PYTHON_EXE layout/png.py blurail_monitor`.

![blurail_monitor](layout_blurail_monitor.png)

## Floorplan

The macro is 461 um by 380 um (175,180 um2, `blurail_monitor.area_um2` of the sign-off run
below), with its origin at the lower left corner. Its outline is set by the cell's fixed
bounding box, so that the reserve above bm_comp is part of it although nothing is drawn there.

| Block | Orientation | x (um) | y (um) | Size (um) |
|---|---|---|---|---|
| bm_ref | as drawn | 5.00 to 299.72 | 2.03 to 86.79 | 294.72 by 84.77 |
| bm_dac | as drawn | 5.27 to 183.00 | 99.30 to 231.00 | 177.73 by 131.70 |
| bm_comp | as drawn | 223.30 to 444.12 | 106.10 to 196.40 | 220.82 by 90.30 |
| bm_calsw | upside down | 204.60 to 221.00 | 100.28 to 137.68 | 16.40 by 37.40 |
| bm_div | mirrored left to right | 327.20 to 459.00 | 3.00 to 75.60 | 131.80 by 72.60 |
| bm_out | as drawn | 305.60 to 324.40 | 20.00 to 31.70 | 18.80 by 11.70 |
| bm_por | as drawn | 5.97 to 117.20 | 234.00 to 353.40 | 111.23 by 119.40 |
| reserve | | 223.00 to 461.00 | 199.00 to 380.00 | 238.00 by 181.00 |

bm_ref lies along the bottom edge. A routing strip 10 um high runs above it, under the
comparator band. In that band bm_dac stands at the left with its metal4 spines at x = 166 to
182 um, a channel 40 um wide follows, and bm_comp stands at the right with its spines at
x = 223.5 to 231.5 um. bm_calsw stands in the channel with its right edge 2 um from bm_comp's
spines and its axis at y = 120.88 um, level with bm_comp's inp spine. bm_comp sits 7 um higher
than bm_dac, because bm_calsw reaches 5.7 um below bm_comp's bottom edge and has to clear the
strip. Right of bm_ref, a logic column 24 um wide holds bm_out and takes the sequencer's nets
down to their pins, and bm_div stands beside it at the bottom right. bm_por stands above bm_dac
at the top left.

### Changes from the planned floorplan

The plan put bm_div, bm_por and bm_out above the comparator band, with the sequencer's pins on
the top edge. Three ports of the blocks decided otherwise. bm_comp's cmp trunk leaves its
bottom edge, ref_ok leaves the right end of bm_ref, and bm_div's trim ports sit on its bottom
edge. The sequencer's pins are therefore together on the bottom edge, right of bm_ref, and
bm_out and bm_div stand next to them.

The trim pair decided the rest. bm_dac's spines reach only its top and bottom edges. Its code
and cal_en spines leave the bottom edge, next to vref and nbias, which come up from bm_ref. The
trim spines therefore leave the top edge, and the pair runs along the top of bm_dac and down the
channel to bm_comp. A tap coming down the channel from a bm_div above bm_dac would have had to
cross that pair, so bm_div moved to the bottom right and is mirrored, with its tap port facing
the logic column. bm_por stays at the top left, and its por_ok runs round the left edge.

## Wiring

Every net is drawn in the script in its own terms, with explicit coordinates. Horizontal runs
are on metal3 and vertical runs on metal4, except where a net lands on a block's spines from the
side, which is on metal4 over the other spines.

### Supply and substrate

| Strap | Layer and width | Joins |
|---|---|---|
| vss in the strip, y = 88.0 um | metal3, 1.0 um | left edge pin and strap, bm_dac's vss spine, bm_comp's vss riser |
| vss in the strip, y = 95.0 um | metal3, 0.6 um | bm_dac's vss spine, bm_comp's vss riser, the shields, the vss drop of the logic column |
| vdd in the strip, y = 97.2 um | metal3, 1.0 um | left edge pin, bm_dac's vdd spine, bm_comp's vdd riser, bm_out, bm_div |
| left edge, x = 3.0 um | metal4, 1.0 um | the lower vss strap, from y = 2 to 356.5 um |
| risers to bm_comp at x = 223.5 and 225.5 um | metal4, 0.4 um | bm_ref's vdd and vss tracks to the bottom of bm_comp's spines |
| vss drop at x = 325.0 um | metal4, 0.4 um | the strip to bm_out's and bm_div's vss |
| tops of bm_dac's vss and vdd spines | metal3, 0.4 and 0.34 um | bm_por's supply straps |
| above bm_calsw | metal3 and metal4 | bm_calsw's spine tops to bm_comp's vdd and vss spines |

The longest supply path, 330 um of the 1 um vdd strap from the pin to bm_div, is 18.5 ohm at
the 56 mohm per square that the kit's Magic tech gives metal3 at its high corner. Even the whole
9.1 uA of the datasheet's quiescent current row would drop only 0.2 mV along it. Substrate ties (p-tap, li and
metal1, stacked up to the strap) run under the lower vss strap from x = 6 to 297 um and under
the left edge strap from y = 4 to 354 um.

### Input pair

inp and inn leave bm_calsw's right edge on its own metal3 tracks, at 0.8 um from its axis, with
the vss tracks of its channel A between and beside them. All five tracks continue 1 um on
metal3, rise through a column of via3 at x = 222 um and run on metal4 over bm_comp's vdd, nbias
and vss spines. inp lands on its spine at x = 226.5 um and inn at 227.5 um, and both lines run
on to x = 227.7 um, so that they are equally long. The three vss lines land on bm_comp's two
vss spines. bm_calsw stands upside down because bm_comp's inp spine is only 0.8 um long and
lies below the start of the inn spine. Turned, bm_calsw has inp on the lower side of its axis,
and the pair lands without a crossing.

### Trim pair

trim_l and trim_r rise out of the top of bm_dac's spines, run along its top edge, go down the
channel at x = 220.8 and 221.6 um and enter bm_comp over its spines at y = 143.0 and 143.8 um.
A vss line runs on each side of the pair along the whole run above bm_dac, so that the four
lines stand at a pitch of 0.8 um and each turns inside the next. The inner shield lands on
bm_comp's vss spines, and the outer one on those and on bm_dac's vss spine. Both trim lines are
154.1 um long from bm_dac's top edge, trim_r running 1 um on past its via. The run stays above
bm_calsw and the input pair, and no other net crosses it.

### vref, nbias and tap

vref and nbias rise on metal4 from bm_ref's tracks into the bottom of bm_dac's spines at
x = 181.6 and 180.4 um. vref rises once more at x = 200.6 um to bm_calsw's left edge. nbias
rises at x = 224.5 um into the bottom of bm_comp's nbias spine, between the vdd and vss risers
at 223.5 and 225.5 um. The tap leaves bm_div's left edge on metal2, rises on metal4 at
x = 325.8 um to the strip, runs along the strip at y = 96.0 um between the vss strap below and
the vdd strap above, and rises at x = 202.6 um to bm_calsw's left edge. A vss line at
x = 201.6 um stands between the vref and tap risers, another at 178.6 um between the cal_en and
nbias risers under bm_dac, and the vss drop at 325.0 um between the tap riser and the logic
column.

### Sequencer nets

The code bits and cal_en leave the bottom of bm_dac's spines, run along the strip on metal3 at
y = 89.2 to 93.2 um and go down the logic column to their pins. cal_en also rises at
x = 210.4 um into bm_calsw's cal_en port on its bottom edge. cmp leaves bm_comp's cmp trunk at
its bottom edge, and cal_done reaches bm_comp's hyst_en trunk from below. Both go down at
x = 314.1 and 316.1 um, jog on metal3 and continue down into bm_out's inputs and on to their
pins. ref_ok leaves bm_ref's right edge on its own metal3 track. por_ok rises from bm_por's top
edge, runs round the left edge outside the vss strap and along the strip. bm_out's inputs are
reached from above through via3, and rst_n leaves its right edge straight down to its pin.

No logic net runs beside an analog net without a vss or vdd line between them, and none
crosses the input pair or the trim pair. Logic crosses vref, nbias and tap at right angles
only: the strip's logic tracks cross the vref and nbias risers, cal_en's riser crosses the tap
track, and cmp and cal_done cross the tap track on their way down.

The table gives the extracted capacitance of the analog nets between blocks, from the netlist
that the sign-off run below wrote (`build/signoff/blurail_monitor_top/netlists/blurail_monitor.spice`),
against the sum of the blocks' own extractions (`signoff extract signoff/BLOCK.toml BLOCK` for
each block). "Sequencer nets" is the coupling to cal_en, the code, cal_done, cmp, por_ok,
ref_ok, rst_n and the trim pins. The three wire estimates that the schematic top carried were
20 fF on vref, 15 fF on tap and 20 fF on nbias.

| Net (fF) | Macro | Blocks | Top level | Sequencer nets, macro | Sequencer nets, top level |
|---|---:|---:|---:|---:|---:|
| vref | 154.96 | 137.07 | 17.89 | 1.37 | 0.95 |
| nbias | 229.47 | 206.52 | 22.96 | 1.20 | 0.82 |
| tap | 41.33 | 9.92 | 31.41 | 0.51 | 0.28 |
| inp | 24.85 | 23.16 | 1.68 | 0.19 | 0.00 |
| inn | 27.33 | 25.29 | 2.04 | 0.00 | 0.00 |
| trim_l | 131.49 | 100.59 | 30.91 | 0.74 | 0.00 |
| trim_r | 128.12 | 97.40 | 30.72 | 9.95 | 0.00 |

The two trim lines gain the same 30.8 fF within 0.2 fF, and the pair's mutual capacitance grows
from 32.5 to 47.2 fF. The 9.22 fF from trim_r to dac0 lies inside bm_dac, where the two spines
stand side by side over its whole height.

## Reserve

The area from x = 223 to 461 um and y = 199 to 380 um, above bm_comp and beside the top of the
channel, is kept empty for the second bm_calsw, bm_comp and bm_dac and the bias leaf of the
early-warning mode. It is 43,078 um2. Only the macro's outline layer covers it, which a check
of the written GDS with KLayout confirmed. The trim run ends at x = 222.6 um, left of it.

## Pins

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| vdd | left | metal3 | y = 96.7 to 97.7 |
| vss | left | metal3 | y = 87.5 to 88.5 |
| trim3 | bottom | metal2 | x = 330.75 |
| trim2 | bottom | metal2 | x = 332.15 |
| trim1 | bottom | metal2 | x = 333.55 |
| trim0 | bottom | metal2 | x = 334.95 |
| rst_n | bottom | metal4 | x = 323.9 |
| por_ok | bottom | metal4 | x = 315.2 |
| ref_ok | bottom | metal4 | x = 312.4 |
| cmp | bottom | metal4 | x = 309.6 |
| cal_en | bottom | metal4 | x = 304.6 |
| dac4 | bottom | metal4 | x = 303.8 |
| dac3 | bottom | metal4 | x = 303.0 |
| dac2 | bottom | metal4 | x = 302.2 |
| dac1 | bottom | metal4 | x = 301.4 |
| dac0 | bottom | metal4 | x = 300.6 |
| cal_done | bottom | metal4 | x = 306.8 |

The ports are made in the order of `ip/blurail_monitor.spice`, and `ip/blurail_monitor.v`
declares them in that order. The inner nets vref, nbias, tap, inp, inn, trim_l and trim_r carry
labels in the top cell, so that they can be probed by name.

## Reading the blocks

Device cells of one name differ between blocks (for example the nfet_01v8_lvt cell of bm_calsw,
bm_dac and bm_out). The script reads the seven GDS files with `gds unique yes`, which renames a
cell whose name is already taken, and places each block as a subcell. A first try with
`gds flatglob` on the device cells made Magic warn, on reading bm_dac and bm_out, that the three
shared names already existed, so those blocks would have used bm_calsw's cells. Each block's flattened shapes in the written GDS were compared with its own GDS with
KLayout on every drawn layer, and none differed.

## Sign-off

`signoff/blurail_monitor_top.toml` lists blurail_monitor alone with its GDS, its schematics
(`ip/blurail_monitor.spice` and the seven block files), the LEF and the Verilog stub, and defines
the bench `sim` as `bench/sim.sp`. Signoff drops the deck's copy of blurail_monitor and supplies
the flat extraction of the whole macro, every block inside it. In the tt run, `cells.spice` holds
the extracted blurail_monitor with all 627 devices and 1,543 capacitors, and `run.sp` defines the
seven block subcircuits from the deck's includes but places none of them. The bench runs the
sequencer in co-simulation, so `make rtl` must have built `build/rtl/bm_seq.vvp` first.

The figures below are from `signoff run signoff/blurail_monitor_top.toml -j 3` on commit 9cad4dd
with this top level added (signoff 1.6c), with the macro extracted.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | pass, no violation |
| LVS | pass, 431 devices and 17 ports match |
| extraction (capacitance only) | pass, 4,459 fF of wiring (`blurail_monitor.wiring_fF`) |
| LEF | pass, 17 pins, 461 by 380 um, no metal outside a pin or obstruction |
| area (`blurail_monitor.area_um2`) | 175,180 um2 |
| lock | the copied limits match the locked ones |
| function_corners at tt | 82.61 us, pass (at most 100) |
| same at ss_cold | 85.61 us, pass |
| same at ff_hot | 77.60 us, pass |
| fault `tests/faults/top_inputs_crossed.patch` | caught by LVS |
| verdict | SIGNOFF PASS |

The same runs printed the bench's other figures, which this configuration does not judge.

| Figure (extracted macro) | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| assert_us | 1.144 | 1.311 | 0.815 |
| hold_max_v | 0.00028 | 0.00018 | 0.00042 |
| vref_margin_mv | 55.92 | 56.94 | 69.43 |
| vref_step_min_v | 0.7315 | 0.7482 | 0.7306 |

The release times agree within 0.01 us with those of the datasheet's function_corners row,
which simulated bm_div, bm_calsw, bm_por and bm_out from their schematics with the wire
estimates. The release follows the sequencer's clocked steps, so the extra wiring does not move
it. Density and antenna rules were not run.

## Problems met

**vdd beside bm_div's rail.** The first via from the vdd strap to bm_div landed 3 um below the
top edge, where bm_div's metal3 rail is only 0.8 um high at that end, so it met nothing and LVS
found bm_div's pfet wells apart from vdd. The via now sits on the rail at y = 75.2 um.

**Metal3 area at the via stacks.** The stacks from the left edge's substrate tie up to its
metal4 strap, and the one that takes the tap from metal2 to metal4, had metal3 pads of
0.16 um2 only (met3.6). Each now has a pad of 0.5 by 0.5 um.
