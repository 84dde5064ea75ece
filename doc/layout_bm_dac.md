# bm_dac layout

The trim DAC is drawn by `layout/bm_dac.tcl`, a Magic script that places the kit's device
generators and draws every wire itself. It is built from the project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_dac.tcl

which writes `build/layout/bm_dac.gds`. The picture `doc/layout_bm_dac.png` comes from
`$PYTHON_EXE layout/png.py bm_dac`.

![bm_dac](layout_bm_dac.png)

## Floorplan

The block is 177.7 um by 131.7 um (23,407 um2, `bm_dac.area_um2` of the sign-off run below).

| Region | Content |
|---|---|
| left | unit resistor, 30 res_high_po_0p35 segments (l = 102) side by side, all vertical, joined in a serpentine by metal1 at alternate ends, with a dummy segment at each end; vset and the vss end both at the bottom |
| bottom centre | unit array, 10 by 12 nfet_01v8 2/8 devices, 80 active halves inside a ring of 40 dummies |
| above the array | the 11 steering switches in one row, then the six bit inverters (nfet and pfet side by side) |
| upper centre | the four source pfets and the copy in one row, then the error amplifier |
| top | the 18 by 18 um MIM capacitor of the loop (kit device, top plate pgate) |
| right | metal3 trunks of the array nets, then one metal4 spine a net, with the port labels at their top ends |

Wires follow one scheme. Device pins come up to metal2 through via1, gates upwards and
drains, sources and guard rings downwards. The metal2 stubs end on metal3 tracks in the routing
channel between two rows, and a track whose net goes elsewhere runs on to its metal4 spine. Each
peripheral device has its own guard ring, tied to vss (nfet) or vdd (pfet). In the array every
row has a ptap strip under its vss rail in metal1, and a vss bus on the left joins the rails.

## Matching

Each unit current of the schematic is two nfet_01v8 2/8 halves in parallel, 32 um2 of gate
together, so a unit has the gate area and current density of the 4/8 device it replaces. The split
is what lets the single units be centred. Bit 0, the zero unit and the half unit are one unit
each, and a single device in an array with an even number of rows or columns can never sit on
the centre. With halves, every group holds both devices of each of its pairs.

The halves sit on an 8 by 10 grid. Column c (1 to 8) is drawn at x = 62.0 + 9.2 c and row r
(1 to 10) at y = 6.0 + 3.8 r, in um of the block, so the array's centre is (103.4, 26.9). Rows 6 to
10 are rows 5 to 1 turned through 180 degrees, which puts the partner of (c, r) at (9 - c, 11 - r).
The two positions of a pair add to x = 206.8 and y = 53.8, so any group made of whole pairs has its
centroid at (103.4, 26.9).

| Row | y (um) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 44.0 | 4 | 3 | 4 | 2 | 2 | 4 | 3 | 4 |
| 9 | 40.2 | 3 | 4 | 2 | 4 | 4 | 2 | 4 | 3 |
| 8 | 36.4 | 4 | 3 | 4 | D | 1 | 4 | 3 | 4 |
| 7 | 32.6 | 3 | 4 | 1 | 4 | 4 | D | 4 | 3 |
| 6 | 28.8 | D | D | D | Z | 0 | H | D | D |
| 5 | 25.0 | D | D | H | 0 | Z | D | D | D |
| 4 | 21.2 | 3 | 4 | D | 4 | 4 | 1 | 4 | 3 |
| 3 | 17.4 | 4 | 3 | 4 | 1 | D | 4 | 3 | 4 |
| 2 | 13.6 | 3 | 4 | 2 | 4 | 4 | 2 | 4 | 3 |
| 1 | 9.8 | 4 | 3 | 4 | 2 | 2 | 4 | 3 | 4 |

Digits are the bit a half belongs to, D the diode, Z the zero unit and H the half unit. For
example, bit 0 is at (98.8, 25.0) and (108.0, 28.8), and the half unit at (89.6, 25.0) and
(117.2, 28.8), both with their centroid at (103.4, 26.9).

The table below gives each group's centroid as its offset from the array's centre, worked out
from the placed positions of the units in the GDS that the script wrote. The earlier array had
whole 4/8 units on an 8 by 5 grid (9.2 by 6.0 um pitch) whose centre row was not point-symmetric.

| Group | Units | Offset before (um) | Offset now (um) |
|---|---|---|---|
| bit 4 | 16 | 0 | 0 |
| bit 3 | 8 | 1.15 | 0 |
| bit 2 | 4 | 0 | 0 |
| bit 1 | 2 | 0 | 0 |
| bit 0 | 1 | 4.60 | 0 |
| zero unit | 1 | 4.60 | 0 |
| half unit | 1 | 23.0 | 0 |
| diode | 7 | 1.97 | 0 |

"Before" is the layout of commit 93cd4a1 and "now" that of commit c2fbda5, both built with
`make layout`. The earlier offsets were all along x, since every group had as many units in each
row as in its mirror row.

All halves face the same way, with their gates joined by one metal1 line a row, and the line is
tapped to the ngate trunk in the gap between the last half and the dummy column, so the metal2 gate
wire crosses no half. A dummy ring of the same 2/8 device surrounds the array (rows 0 and 11,
columns 0 and 9), with gate, drain and source on vss.

The drains leave on metal2 tracks over the devices. Every active row has exactly four tracks at
the same heights (-0.9, -0.4, +0.1 and +0.6 um from the row's centre), and each one runs the whole
width of the row, over both dummy columns. Rows 1, 2, 9 and 10 hold only three drain nets, so their
fourth track is vss, tied to the bus on the left. Each half therefore has the same four tracks
over it. In the earlier array a track started at the first unit of its net and ran right, so the
count over a unit grew from none at the left of a row to six at the right, and the gate wire made
a seventh over the end of the last unit. Both counts were taken from the written GDS, along the
centre line and near both ends of each unit.

The resistor's 30 segments are identical and parallel, at a pitch of 1.6 um. A dummy segment of
the same size stands at each end, and a metal1 strap outside each dummy joins its two ends, which
go to vss. LVS drops both, since they are shorted.

The source pfets and the copy are in one row in one orientation, with the copy in the middle
(src0, src1, copy, src2, src3). The error amplifier's pair stands side by side, not in a common
centroid. Its offset moves the unit current by vref over its offset, well under 1 % of the LSB
for a few mV, and it moves every unit alike.

## Sign-off

The figures below are from `signoff run signoff/bm_dac.toml -j 2` on branch lay_dac, commit
c2fbda5 (signoff 1.6c), with the offset row on the extracted bm_dac.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | pass, no violation |
| LVS | pass (54 devices and 30 nets a side after parallel devices merge) |
| extraction (capacitance only) | pass, 1,486 fF of wiring (`bm_dac.wiring_fF`) |
| area (`bm_dac.area_um2`) | 23,407 um2 |
| lock | the copied limits match the locked ones |
| offset_after_cal at tt, 20 samples (extracted bm_dac) | -0.80 to +1.09 mV, pass |
| same at ss_cold | -0.76 to +1.51 mV, pass |
| same at ff_hot | -0.63 to +1.10 mV, pass |
| verdict | SIGNOFF PASS |

The wiring grew from 1,024 fF (`signoff run signoff/bm_dac.toml --only drc,lvs,pex` on commit
93cd4a1). The full-width tracks and the doubled device count roughly double the bit nodes (bit 3
from 86 to 213 fF, bit 4 from 101 to 202 fF) and `ngate` (227 to 464 fF), while `trim_l` and
`trim_r` keep 46 and 44 fF. These nodes only move when the code changes or at power-up.

The row's bench is `bench/cal_block.sp`, which holds bm_dac as its only listed cell and takes
bm_ref, bm_calsw and bm_comp as schematics. It runs the sequencer in co-simulation, so
`make rtl` must have built `build/rtl/bm_seq.vvp` first, or the row gives no value. Density and
antenna rules were not run (the tool runs neither on a block like this).

## DAC steps over mismatch

`dac_steps` was run from `bench/extra.toml` over 20 mismatch samples at each corner, with bm_ref,
bm_comp and bm_dac extracted and bm_calsw schematic, as

    signoff sim bench/extra.toml dac_steps --corner C --samples 20 -j 2 --out build/ds_C

"Before" is commit 93cd4a1 (the earlier array), "now" is commit c2fbda5 on branch lay_dac.
Each cell gives the lowest and highest value over the 20 samples, and the unit current spread is
the standard deviation of `lsb_na` over its mean.

| Figure (20 samples, extracted) | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now |
|---|---|---|---|---|---|---|
| largest step error (LSB) | 0.22 | 0.29 | 0.21 | 0.30 | 0.20 | 0.24 |
| LSB (mV) | 1.54 to 1.94 | 1.46 to 1.89 | 1.65 to 2.26 | 1.54 to 2.18 | 1.49 to 1.78 | 1.43 to 1.74 |
| span at code 31 against code 16 (mV) | +23.2 to +29.1 | +21.9 to +28.3 | +25.2 to +33.9 | +23.3 to +32.8 | +22.5 to +26.7 | +21.4 to +25.9 |
| span at code 0 against code 16 (mV) | -31.1 to -24.4 | -30.7 to -23.3 | -36.0 to -26.0 | -35.5 to -24.5 | -28.3 to -23.7 | -28.1 to -22.8 |
| shift while `cal_en` is high (LSB) | -0.51 to -0.48 | -0.52 to -0.49 | -0.52 to -0.48 | -0.54 to -0.48 | -0.51 to -0.49 | -0.52 to -0.49 |
| unit current spread (%) | 4.79 | 4.14 | 5.94 | 5.07 | 4.00 | 3.50 |
| code-16 trip, sigma (mV) | 3.09 | 3.13 | 3.51 | 3.56 | 2.74 | 2.78 |

The averages did not move. At tt the LSB averaged 1.695 mV before and now, the span at code 31
+25.3 mV and the span at code 0 -27.2 mV, and the other corners agree within 0.2 mV. The
comparator's draws stayed the same (the code-16 trip agrees sample by sample within 0.45 mV), so
the changes in the spreads come from the DAC's own draws, which the split changes because the
netlist holds other devices. Over these 20 samples the unit current spread fell at every corner,
while the largest step error rose by 0.04 to 0.09 LSB and the lowest span by 0.9 to 1.9 mV.

To see how much of that is the draw, we ran 60 samples at ss_cold on both commits, with the same
command and `--samples 60`.

| Figure (60 samples, ss_cold, extracted) | Before | Now |
|---|---|---|
| largest step error (LSB) | 0.27 | 0.30 |
| step error, average of the per-sample largest (LSB) | 0.108 | 0.121 |
| span at code 31 against code 16, lowest (mV) | +21.6 | +21.9 |
| span at code 0 against code 16, highest (mV) | -23.1 | -23.8 |
| unit current spread (%) | 5.51 | 4.44 |

Over the wider set the spans are about the same, so the lower spans of the first 20 samples were the
draw. The step error is about a tenth larger on average, which is 1.3 standard errors of that
average, so it may be a small real cost of the 2/8 halves or still the draw. The largest step
error stays under the 0.5 LSB aim, and every span stays above 20 mV.

## Problems met

**Trunk below its first track.** The ngate trunk started above the lowest drain track of the
first row, so that track's via2 stood alone (met3 minimum area). The trunks now start 1.4 um
below the first active row.

**Tap strips.** A ptap contact strip with li and metal1 of exactly its own size broke licon.7,
li.5 and met1.4 at its ends. The diffusion now reaches 0.13 um past the contact and the li and
metal1 reach past it too.

**Via2 pads.** Square 0.4 um pads on a 0.32 um contact broke via2.4a and put neighbouring stubs
of the small inverters 0.04 um apart. The contact is now 0.28 um with a 0.28 by 0.37 um metal2
pad.

**No via3 cuts.** `m4contact` is not a layer of the kit's Magic tech, so nothing was painted.
The layer is `via3`.

**Notches at track ends.** Tracks that ended on the centre line of a trunk left a notch (met3.1).
Tracks now run 0.2 um past their last stub or spine.

**Single units off the centre.** The 8 by 5 array of whole units had a centre row that was not
point-symmetric, because bit 0, the zero unit, the half unit and one diode unit are single devices
and an even array has no centre position. Bit 3 ended 1.15 um off the centre and the half unit
23 um off. Every unit is now two 2/8 halves at mirror positions, as described under Matching.

**Uneven drain tracks.** Each drain track started at the first unit of its net, so the units at
the right of a row had up to six metal2 tracks over them and those at the left none. Every row
now has four tracks across its whole width, with vss filling a row that has only three drain nets.
