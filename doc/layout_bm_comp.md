# bm_comp layout

![bm_comp](layout_bm_comp.png)

The comparator is drawn by `layout/bm_comp.tcl`, which places the kit's own Magic generators and
draws the wiring. Build it from the project's root with

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_comp.tcl
```

which writes `build/layout/bm_comp.gds`. The picture comes from `$PYTHON_EXE layout/png.py bm_comp`.

## Floorplan

Each matched group is one generator row with its gate contacts on top, so that one row holds
fingers of several devices and the assignment of fingers to nets is done by the wiring. The rows
sit in five tiers, nfets at the bottom, pfets above them, and the resistor and the MIM capacitor
at the top:

| Tier | Rows |
|---|---|
| 1 | lower pair row, tail, second-stage nfet mirror, error amplifier pair and tail, bias detect, native leak |
| 2 | upper pair row, inverter nfets, steering, dump switch, hysteresis diode and sink |
| 3 | hold, first inverter pfet, loads with their copies, other inverter pfets, error amplifier loads, bias detect pfets |
| 4 | hysteresis source units and their copies |
| 5 | hysteresis resistor (30 segments), Miller capacitor |

Source and drain columns drop in metal1 to horizontal metal2 tracks in the channel below their
tier, and gates rise in metal1 to tracks in the channel above. Every net that appears in more
than one channel, and every port, has a vertical metal3 trunk on the left edge, where the ports
are labelled. Each generator row keeps its own guard ring, tied to vss (nfets, resistor) or vdd
(pfets) through a column of that net or a short drop at its lower left.

The block is 18,737 um2 (`bm_comp.area_um2`). The long rows set the width. The hysteresis units
are 20 um long, and their row of eight fingers is 162 um wide.

## Matching

| Group | Arrangement |
|---|---|
| input pair (xinp, xinn) | two rows of four 5/2 fingers, `D A B D` above `D B A D`, so both devices have their centroid at the middle. The outer fingers are dummies shorted to the neighbouring drain |
| loads and copies | one row of eighteen 2/4 fingers in one orientation: dummy, `L L R R CL CL CR CR CR CR CL CL R R L L`, dummy. Loads and copies share the centre |
| second-stage nfet mirror | one row of 1/8 fingers: dummy, `F F S S S S F F`, dummy |
| hysteresis source | one row of 2/20 fingers: dummy, `U U C C U U`, dummy, where the two copies sit between the four source units |
| hysteresis diode and sink | one row of 2/20 fingers: dummy, `D D S`, dummy |
| hysteresis resistor | 30 segments of res_high_po_0p35 (75 um), side by side in one direction, joined in series by metal1 at alternate ends |

The Miller capacitor xcc is the kit's sky130_fd_pr__cap_mim_m3_1 (12 by 12 um), top plate on
`hgate`. The dummies at the row ends have drain, source and gate on one net, so LVS drops them.
They stay in the extracted netlist as capacitance on `trim_l`, `trim_r`, `hsw`, vdd and vss.

## Sign-off

`signoff/bm_comp.toml` is the analog configuration of the block. It lists bm_comp alone and
defines the bench `trip` as `bench/trip.py --schematic bm_ref bm_div bm_calsw bm_dac bm_por
bm_out`, the models configuration's trip bench with every block but the extracted bm_comp
taken from its schematic in `ip/`. The sequencer runs in d_cosim through `bench/whole.spice`.
The divider code is picked at 27 C from one run at mid code and then held for a confirming run
at the corner's temperature. The trips are taken from `rst_n` after `cal_done`, and the figure
is the rising minus the falling trip.

Results of the CI run of 2026-12-25 on a fresh clone of commit 5a3a039 (`signoff run
signoff/bm_comp.toml`, signoff 1.6c), verdict SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors (antenna and density rules not run) |
| LVS | match |
| Area (`bm_comp.area_um2`) | 18,737 um2 |
| Lock | the copied limits match the locked ones |

| Figure (extracted bm_comp) | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip.hyst_mv (20 to 50 mV) | 31.56 | 35.13 | 29.41 |

An earlier run (`signoff run signoff/bm_comp.toml -j 3`, on commit ead9864 with half-size
second-stage copies) gave 36.03, 39.58 and 33.38 mV with codes 10, 9 and 10, 1174 fF of wiring
capacitance, and about 95 to 100 s of wall time for the two runs of a corner.

The two single-threaded ngspice runs of a corner run one after the other, and the three
corners ran side by side on three cores. The first results, from an earlier script that this
bench replaced, set the temperature with `.option temp`, which the corner header's `.temp`
overrides, so its code search did not run at 27 C. They are not quoted here.

The row here is nominal. The models configuration simulates the extracted block in every
whole-circuit bench, and its `cal` bench gives the hysteresis over 20 mismatch samples a corner
with the extracted block (row `hyst_mismatch` in the README). The crossed corners ran
`comp_block` on the schematic only (`doc/crossings.md`). The planted layout fault of the core
is bm_ref's.

## Problems met

**Every via was refused.** The kit's contact procedures measure the box in internal units, and
the script works in microns, so each via looked 200 times too small. The script now switches
to internal units around those calls.

**No cell named bm_comp.** Saving the .mag under `build/layout/` renamed the top cell to the
path. The script writes only the GDS.

**Dummies counted as devices.** The pair's end fingers first had their gates on vss, with drain
and source on the neighbouring drain net, and LVS kept them (21 nfet_01v8_lvt against 18). LVS
only drops a device whose terminals are all on one net, so each dummy's gate now goes to that
same net.

**Metal1 notches and a small metal3 area.** The mcon landing on a ring tie was 5 nm wider on
each side than the tap line below it, which left notches under the minimum spacing. The stepped columns of the
narrow single devices also ran into the ring-tie drop beside them. The landing now matches the
line, only devices whose columns are closer than 0.6 um step outwards, and lone via2 landings
get a larger metal3 pad.

**Via stack too close to the capacitor.** After the Miller capacitor grew to 26 by 26 um, the
metal3 landing of the via stack on `hgate` sat within 1.34 um of the capacitor's bottom plate
(capm.11 in Magic, capm.2b_a in KLayout). The channel above the capacitor now starts 1.6 um
above the plate.

**A slow out2.** In the first floorplan the first inverter sat at the far end of its tier,
behind the hysteresis diode row, and `out2` ran along two channels to it and back to its trunk
on the left. The extraction put 86 fF on that node, and the comparator's small-overdrive
decisions slowed enough to spoil the calibration (`doc/notes_comp_dac.md`). The inverter
devices and the hold now sit beside the pair and the loads, which halved the node.
