# bm_div layout

The trimmed rail divider is drawn by `layout/bm_div.tcl`, a Magic script that places the kit's
device generators and draws every wire itself. It is built from the project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_div.tcl

which writes `build/layout/bm_div.gds`. The picture `doc/layout_bm_div.png` comes from
`$PYTHON_EXE layout/png.py bm_div`.

![bm_div](layout_bm_div.png)

## Floorplan

The block is 131.8 um by 72.6 um (9,569 um2, `bm_div.area_um2` of the sign-off run below).

| Region | Content |
|---|---|
| left | the string, 43 res_high_po_0p69 bars lying horizontally one above the other at a pitch of 1.6 um, all in one direction, with their right ends lined up at x = 91.5 |
| middle of the string | the 15 trim segments (rows 14 to 28), right-aligned with the others |
| right of the string | three metal3 columns, which carry the two legs across the trim block and vdd up to the rail |
| centre right | the transmission-gate tree, four levels from the string outwards, with the tap leaving its last level for the right edge |
| under the tree | eight metal2 tracks, one for each trim net and its inverse |
| bottom right | the four trim inverters, stacked, as far from the string as the block allows |
| edges | vss rail along the bottom, vdd rail along the top, and a p+ tap under the vss rail, up the left edge and along a vss strap over the top dummy |

Row p of the string is at y = 2.4 + 1.6 p um.

| Rows | Content |
|---|---|
| 0 | dummy, both ends on vss |
| 1 to 13 (side A) | lower-leg segments (L, 87.57 um) on the odd rows and upper-leg segments (U, 83.68 um) on the even rows |
| 14 to 28 | trim segments 0 to 14, 23.68 um down to 15.34 um, segment i running from step i to step i + 1 |
| 29 to 41 (side B) | L on the odd rows and U on the even rows, the mirror of side A |
| 42 | dummy, both ends on vss |

## Ports

| Port | Edge | Layer | Place |
|---|---|---|---|
| vdd | top | metal3 over metal1 | rail across the whole width, y = 71.8 to 72.6 |
| vss | bottom | metal3 over metal1 | rail across the whole width, y = 0 to 0.8 |
| trim3 | bottom | metal2 | x = 128.25 |
| trim2 | bottom | metal2 | x = 126.85 |
| trim1 | bottom | metal2 | x = 125.45 |
| trim0 | bottom | metal2 | x = 124.05 |
| tap | right | metal2 | y = 36.0, between two vss shields at 35.2 and 36.8 |

The metal3 and metal1 of each rail are joined by via stacks every 8 um (x = 4 to 116 on vss,
4 to 124 on vdd), so the top level can strap either rail on metal3 anywhere along its edge. The
trim pins pass under the vss rail's metal3 on metal2 and end on the bottom edge.

## String and matching

Each unit of the schematic is drawn as two equal segments in series. The lengths are the
schematic's rounded to 10 nm, which keeps the generator's centred bar on the 5 nm grid: two
83.68 um segments for a 167.35 um upper unit, two 87.57 um segments for a 175.13 um lower unit,
and every trim segment within 5 nm of its own length. LVS merges the series segments of each
leg and compares the sums within 1 %.

The two legs alternate on both sides of the trim block, L U L ... U L counted outwards from it,
and side B is the mirror of side A. The twelve U segments are on rows 2 to 12 and 30 to 40, whose
mean is row 21, and the fourteen L segments on rows 1 to 13 and 29 to 41, whose mean is also row
21, the middle of the trim block. A linear gradient along the row therefore moves both legs by the
same fraction and leaves the tap ratio alone. A dummy bar of L length stands at each end of the
row with both ends on vss, and LVS drops both.

Along the chain the upper leg runs from vdd at the right end of row 40 through rows 38, 36, 34,
32 and 30, crosses to row 2 on its metal3 column, and goes on through rows 4 to 12 to step 0 at
the right end of trim segment 0. The lower leg runs from step 15 at the left end of segment 14
through rows 29 to 41, crosses to row 13 on its own column, and goes down through rows 11 to 1
to vss at the left end of row 1. Each consecutive pair of segments along a leg stands for one
unit. On the left the L pads stand 3.89 um out of the U pads, so both legs join their bar two rows
up in metal1 over their own pad column. On the right all pads line up, so the L segments join in
metal2 over the pads and the U segments in metal1 just outside them.

The trim segments are joined at alternate ends, the even steps on the right and the odd steps on
the left, and each step leaves for the tree on metal2 at y = 24.0 + 1.6 i, between its two
segments. The odd steps cross their own segments to get there. Step 15 reaches the lower leg
along row 28 in metal1, in the space that the short trim segment leaves free.

The trim segments are shorter than the units, so the rows left of them are empty, and the two
L segments next to the trim block (rows 13 and 29) see an open field on one side over most of
their length. Both are lower-leg segments at mirror positions, so the centroids above still
hold.

Each extra segment adds one more pair of contact heads, which the kit's model counts as an end
resistance of about 390 ohm (its `rcon`). By the model's parameters the drawn legs therefore
measure about 0.5 % more than the schematic's in simulation, alike in both legs. The comparison
with the schematic at the end of the sign-off section shows what that and the wiring do to the
trip.

## Tree and inverters

Level k of the tree switches on trim(k-1). Its rows lie on the wires that come in, so level 1
has its sixteen rows at the string's own pitch, on the step wires, and each level above has half
as many rows, on the outputs of the level below. Every row is one nfet_01v8_lvt and one
pfet_01v8_lvt (0.42/0.5). The input crosses both on metal2 and lands on the nfet's left and the
pfet's right diffusion, and the two rows of a pair share their output through a metal1 strap
between the two columns. The rows of a pair turn their gate contacts away from each other, so the
output leaves on metal2 through a clear gap, and each row sits 0.06 um off its wire towards its
partner, which leaves 0.33 um between the poly of the facing gate contacts of neighbouring pairs.
Each level has a p+ tap on its left and an n well with an n+ tap on its right. Its four gate
lines run on metal3 over the two columns, one for the even rows and one for the odd rows of each
column, from their tracks under the tree up to the last row that uses them.

| Level | Switch | Rows | x of p+ tap, nfets, pfets, n+ tap (um) |
|---|---|---|---|
| 1 | trim0 | 16, y = 24.0 to 48.0 | 98.5, 99.8, 101.9, 103.05 |
| 2 | trim1 | 8, y = 24.8 to 47.2 | 104.4, 105.7, 107.8, 108.95 |
| 3 | trim2 | 4, y = 26.4 to 45.6 | 110.3, 111.6, 113.7, 114.85 |
| 4 | trim3 | 2, y = 29.6 and 42.4 | 116.2, 117.5, 119.6, 120.75 |

The four inverters are stacked at the bottom right, each an nfet_01v8 and a pfet_01v8
(0.42/0.35) in their own guard rings. Their inputs come up from the bottom edge on metal2, and
every input and output rises on metal3 to its track. Each pair of tracks runs left under the
tree from its inverter to the p+ tap of its level, so the trim nets stay below the tree and never
come near the tap.

## Tap

The tap is the output of level 4, in the middle of the block's height (y = 36.0, row 21 of the
string), and it leaves for the right edge on metal2 at once. The wire is 13.3 um of metal2 plus
the 12.8 um metal1 strap that joins the two rows of the level. Two vss lines on metal2 run
beside it 0.8 um away, from the level's p+ tap to the right edge, and between the rows they also
cover the metal1 strap, so no trim or inverter net runs beside the tap without vss between them.
Only the trim3_b gate line of level 4 crosses it, once.

In the extraction of the sign-off run the tap has 4.65 fF of wiring, of which 3.09 fF is to vss,
0.93 fF to vdd, 0.19 fF to each of mux3_0 and mux3_1, 0.13 fF to trim3 and 0.12 fF to
trim3_b. Before the vss lines covered the strap, `signoff run signoff/bm_div.toml -j 2 --only drc,lvs,pex` gave
0.18 fF to trim3 and 0.16 fF to trim3_b. What is left was not traced to its shapes.

## Sign-off

`signoff/bm_div.toml` is the analog configuration of the block. It lists bm_div alone and
defines the bench `trip` as `bench/trip.py --schematic bm_ref bm_calsw bm_comp bm_dac bm_por
bm_out`, the whole circuit with every block but the extracted bm_div taken from its schematic in
`ip/`. The divider code is picked at 27 C from one run at mid code and then held for a
confirming run at the corner's temperature, and the figure is the falling trip at the rail after
calibration.

The figures below are from `signoff run signoff/bm_div.toml -j 2` (signoff 1.6c) on the layout
that `layout/bm_div.tcl` writes, with the verdict SIGNOFF PASS. The trip is simulated on the
extracted bm_div (capacitance only).

| Check or figure (extracted bm_div) | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | pass, no errors |
| LVS | match |
| Extraction | pass, 308.1 fF of wiring (`bm_div.wiring_fF`) |
| Area (`bm_div.area_um2`) | 9,569 um2 |
| Lock | the copied limits match the locked ones |
| trip.fall_v at tt (1.45 to 1.55 V) | 1.4985 V, code 9, pass |
| trip.fall_v at ss_cold | 1.4992 V, code 8, pass |
| trip.fall_v at ff_hot | 1.5290 V, code 10, pass |
| verdict | SIGNOFF PASS |

The codes picked are the ones that `bench/whole.spice` holds for each corner (`code_diff` is 0
at every corner). Density and antenna rules were not run (the tool runs neither on a block like
this), and mismatch was not simulated.

The same bench was run on the schematic divider with `signoff sim signoff/bm_div.toml trip
--corner tt,ss_cold,ff_hot --schematic -j 1`, everything else unchanged. `fall_mid_v` is the
falling trip at mid code (8) at 27 C, from the search run of each corner.

| Figure | Schematic, tt / ss_cold / ff_hot | Extracted, tt / ss_cold / ff_hot |
|---|---|---|
| trip.fall_mid_v (V) | 1.4758 / 1.4945 / 1.4666 | 1.4752 / 1.4946 / 1.4660 |
| trip.code | 9 / 8 / 10 | 9 / 8 / 10 |
| trip.fall_v (V) | 1.4987 / 1.4995 / 1.5294 | 1.4985 / 1.4992 / 1.5290 |
| trip.hyst_mv | 31.22 / 34.51 / 28.77 | 31.22 / 34.85 / 28.85 |

The drawn divider trips within 0.6 mV of the schematic, against a trim step of about 22 mV, and
every corner picks the same code.

## Problems met

**Tap strips.** The p+ and n+ tap strips of the tree first had li only as large as their
contact (li.5). The li now reaches 0.1 um past the contact along the strip.

**Drops to the rails.** The metal1 drop from each tree tap to its rail stopped 0.065 um short of
the strip's own metal1 (met1.2). The drops now overlap the strips by 0.5 um.

**Gate spurs.** A 0.26 um metal2 spur between the 0.32 um via1 pad and the 0.28 um via2 pad left
notches of 0.01 to 0.035 um at every gate contact (met2.2). The spurs are now 0.32 um wide.

**Inverter via stacks.** Input and output stacks at a pitch of 0.6 um put the via2 pads 0.27 um
apart (met3.2), and a via pad taller than the output bar left a notch beside the pfet's drain
(met1.2). The stacks are now 0.7 um apart, the pfets 6.4 um from the nfets, and both bars as tall
as the via pads.

**Split trim nets.** The inverters' metal3 risers ended on their tracks without a via2, so
`signoff extract signoff/bm_div.toml bm_div` found the gate lines apart from their inverters
(in the layout, port trim0 lacked 8 nfet and 8 pfet gates). Each riser now ends in a via2.

**Implant past the outline.** The p+ implant of the bottom-left tap reached 0.025 um below and
left of the block's origin. The bottom and left tap strips now start 0.15 um and 0.2 um in from
the edges.
