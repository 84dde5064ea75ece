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
fingers of several devices and the wiring decides which finger belongs to which device. The
rows sit in six tiers. The first stage takes the left end of the three lower tiers, and the
steering switches, the inverters and the logic nets lie to the right of it:

| Tier | Rows, left to right |
|---|---|
| 1, nfet | input pair, tail, steering switches, inverter nfets, dump switch, second-stage mirror |
| 2, pfet | load row A, inverter pfets over their nfets, hold |
| 3, pfet | load row B, error amplifier loads, bias detect pfets |
| 4, nfet | error amplifier pair and tail, bias detect, native leak, hysteresis diode and sink |
| 5, pfet | hysteresis source units and their copies, over the diode row |
| 6 | hysteresis resistor (32 segments), Miller capacitor |

The input pair sits under the middle of the two load rows. The tail and the steering switches
separate it from the first inverter, whose guard ring is 20 um from the pair's.

The script reads as the floorplan. Each transistor row is placed by one `row` call, which
names the net of every diffusion column and every gate, and the channels between the tiers are
listed by hand, bottom up, one metal2 track a net. Source and drain columns drop in metal1 to the channel below
their tier and gates rise in metal1 to the channel above. A net listed twice in a channel has
two tracks, the lower one for gates and the upper one for columns (vdd between the load rows) or
a bare shield (vss over the pair's gate tracks).

The wiring inside that order is computed. Each `row` call collects its column drops and gate
rises as taps. After the last row, every metal2 track is stretched over its own taps and out to
each trunk of its net, and each metal3 trunk runs between the lowest and highest tracks it
meets. So the rows, the track orders and the trunk positions are written by hand, while the
lengths of tracks and trunks come from the collected taps. The script still routes by collected
taps in that sense, within a floorplan fixed by hand.

Vertical metal3 trunks join the channels. There are three groups of them, each listed by hand:

| Trunks | Nets, left to right |
|---|---|
| left edge | vdd, nbias, vss, inp, inn, vss, trim_l, trim_r, vdd |
| between the dump switch and the mirror | out2, fold, up, down, cmp, hyst_enb, hyst_en, hsw |
| right edge | hmir, bias_ok, det, leak, ota_d, hgate, vset |

The pair's `tail` has its own short trunk just left of the pair. Ports are labelled on the
first trunk of their net. Each generator row keeps its own guard ring, tied to vss (nfets,
resistor) or vdd (pfets) through a column of that net or a short drop at its lower left.

The block is 19,938 um2 (`bm_comp.area_um2`). The hysteresis rows of 20 um fingers set the width.

## Shielding of the first stage

The first-stage nets run only at the left end, where the only switching tracks are those of
`fold` and `out2`. In the channels next to the pair and the loads, the tracks are, bottom up:

| Channel | Tracks |
|---|---|
| below tier 1 | cmp, down, up, hyst_enb, out2, fold, hsw, vdd, **vss, trim_l, trim_r, tail** |
| tiers 1 and 2 | nbias, vss, tail, **inp, inn**, vss, hyst_enb, hyst_en, down, up, out2, fold, cmp, **vdd, trim_r, trim_l** |
| tiers 2 and 3 | vdd, **trim_r, trim_l**, vdd, out2, fold, up, down, hyst_en, bias_ok, ota_d, hgate, det |

Apart from `fold` and `out2`, the switching tracks in these lists begin at the steering
switches and run right. Under the first stage `trim_l` and `trim_r` therefore lie side by side
between vss and tail below tier 1, and between a vdd track and a load row above it, and `inp`
and `inn` lie between tail and vss. `fold` and `out2` come out of the copies in the load rows
and are kept one vdd track away from the trim tracks. The trim tracks below tier 1 run on
to the far side of the steering row, so that `hsw` crosses both of them. On the left edge the
trim and input trunks sit between rails.

## Matching

| Group | Arrangement |
|---|---|
| input pair (xinp A, xinn B) | one row of 2.5/2 fingers inside one guard ring: dummy, `A A B B B B A A`, dummy. The outer columns are tail and the dummies are on tail, so both drains see the same row |
| loads and copies | two rows of 2/4 fingers, row A: dummy, `L L CL CL CR CR R R`, dummy, and row B over it: dummy, `R R CR CR CL CL L L`, dummy. Every device has two fingers in each row at mirrored places, so all four share the centroid, and each row has a load of each side at its ends |
| second-stage nfet mirror | one row of 1/8 fingers: dummy, `F F S S S S F F`, dummy |
| hysteresis source | one row of 2/20 fingers: dummy, `U U C C U U`, dummy, where the two copies sit between the four source units |
| hysteresis diode and sink | one row of 1/20 fingers: dummy, `D D S S D D`, dummy. The dummies are on vss, and `hsw` is the drain that the sink's two fingers share |
| hysteresis resistor | 32 segments of res_high_po_0p35 (75 um), side by side in one direction. The outer two are dummies with both ends on vss, and the 30 between them are joined in series by metal1 at alternate ends |

The pair, the hysteresis diode row and the sink are split into more fingers in
`ip/bm_comp.spice` than before (4 of 2.5 um a side, and 2 of 1 um a unit) with the same W and L,
so that these rows can keep their dummies off the signal nodes.

The Miller capacitor xcc is the kit's sky130_fd_pr__cap_mim_m3_1, 26 by 26 um, top plate on
`hgate`. The MOS dummies have drain, source and gate on one net, and the resistor dummies have
both ends on their body net, so LVS drops them. They stay in the extracted netlist as
capacitance on tail, vdd and vss.

## Coupling of the first-stage nets

The table gives the extracted capacitance from each first-stage net to each switching net and
to `nbias`, with the two sides of each pair side by side. "Before" is the layout of commit
93cd4a1, from `signoff run signoff/bm_comp.toml -j 2` on commit 232ebef, whose layout is the
same. "After" is the present layout, from the same run on commit 9cdbe37. The table comes from
`python3 doc/coupling.py BEFORE AFTER` on the extracted netlists that those runs wrote
(`netlists/bm_comp.spice` in each run's folder).

| fF | trim_l before | trim_r before | trim_l after | trim_r after | inp before | inn before | inp after | inn after |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| total wiring | 76.35 | 76.44 | 54.33 | 53.66 | 14.00 | 25.71 | 13.12 | 20.61 |
| up | 1.67 | 9.71 | 0.04 | 0.05 | 0.04 | 0.04 | 0.00 | 0.00 |
| down | 0.51 | 0.70 | 0.00 | 0.04 | 0.06 | 0.16 | 0.00 | 0.00 |
| cmp | 0.16 | 0.15 | 0.00 | 0.00 | 0.05 | 0.04 | 0.00 | 0.00 |
| fold | 1.17 | 6.20 | 0.78 | 0.07 | 0.10 | 0.85 | 0.00 | 0.00 |
| out2 | 1.79 | 2.65 | 0.07 | 0.77 | 0.11 | 0.24 | 0.00 | 0.00 |
| hyst_en | 0.06 | 0.06 | 0.00 | 0.01 | 0.00 | 0.00 | 0.00 | 0.00 |
| hyst_enb | 0.21 | 0.20 | 0.00 | 0.00 | 0.06 | 1.08 | 0.00 | 0.00 |
| hsw | 0.11 | 0.16 | 0.14 | 0.13 | 0.06 | 0.09 | 0.00 | 0.00 |
| hl | 0.28 | 0.05 | 0.09 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| hr | 0.00 | 0.39 | 0.00 | 0.09 | 0.00 | 0.00 | 0.00 | 0.00 |
| nbias | 1.53 | 0.06 | 0.07 | 0.24 | 0.17 | 3.11 | 0.39 | 0.39 |
| switching nets and nbias | 7.48 | 20.32 | 1.19 | 1.41 | 0.67 | 5.63 | 0.39 | 0.40 |

What is left on the trim nets is the devices' own. `trim_l` to `fold` and `trim_r` to `out2`
(0.78 and 0.77 fF) are the gate-to-drain fringe inside the two copies, whose gates are the trim
nets, and `hl` and `hr` are the inner nodes of the steering switches that the trim nets drain.
Each of these is matched by its mirror image on the other side. `inn` carries more wiring than
`inp` because it also drives the error amplifier of the hysteresis loop in tier 4.

Other nodes went down as well, in extracted wiring capacitance: `out2` from 48.2 to 39.9 fF,
`fold` from 94.6 to 72.0 fF, `up` from 39.7 to 21.7 fF and `hsw` from 52.3 to 17.2 fF. The whole
block has 975.6 fF of wiring (`bm_comp.wiring_fF`) against 1099.5 fF before.

## Sign-off

`signoff/bm_comp.toml` is the analog configuration of the block. It lists bm_comp alone and
defines the bench `trip` as `bench/trip.py --schematic bm_ref bm_div bm_calsw bm_dac bm_por
bm_out`, the models configuration's trip bench with every block but the extracted bm_comp
taken from its schematic in `ip/`. The sequencer runs in d_cosim through `bench/whole.spice`.
The divider code is picked at 27 C from one run at mid code and then held for a confirming run
at the corner's temperature. The trips are taken from `rst_n` after `cal_done`, and the figure
is the rising minus the falling trip.

Both runs below are `signoff run signoff/bm_comp.toml -j 2` (signoff 1.6c) with the verdict
SIGNOFF PASS, on commit 232ebef (before, the layout of main) and on commit 9cdbe37 (after):

| Check or figure (extracted bm_comp) | Before | After |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors | 0 errors |
| LVS | match | match |
| Area (`bm_comp.area_um2`) | 18,737 um2 | 19,938 um2 |
| Wiring (`bm_comp.wiring_fF`) | 1099.5 fF | 975.6 fF |
| trip.hyst_mv at tt (20 to 50 mV) | 31.56 | 32.72 |
| trip.hyst_mv at ss_cold | 35.13 | 36.44 |
| trip.hyst_mv at ff_hot | 29.41 | 30.56 |

Antenna and density rules were not run. The lock check passed in both runs. A repeat of the
run on commit 93a96e6, whose layout is the same as that of 9cdbe37, passed with the same
figures.

The models configuration simulates the extracted block in every whole-circuit bench. Its `cal`
bench gives the calibrated offset and the hysteresis over 20 mismatch samples a corner, with
bm_ref, bm_comp and bm_dac extracted and bm_calsw from its schematic. The figures after the
redraw come from `signoff sim signoff/blurail_monitor.toml cal --corner CORNER -j 2` on commits
9cdbe37 (tt, ss_cold) and c1c7f8d (ff_hot), whose layouts are the same, and those before are the
CI run on commit a510979:

| Figure (20 samples) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cal.offset_mv, before | -2 to 2 mV | -0.68 to 1.46 | -0.83 to 1.49 | -0.05 to 1.48 |
| cal.offset_mv, after | -2 to 2 mV | -0.63 to 1.18 | -0.95 to 1.42 | -0.56 to 1.24 |
| cal.offset_raw_mv, before | printed | -5.86 to 6.40 | -5.18 to 8.76 | -4.82 to 5.95 |
| cal.offset_raw_mv, after | printed | -7.50 to 4.41 | -7.07 to 5.84 | -7.08 to 4.20 |
| cal.hyst_rail_mv, before | 20 to 50 mV | 28.02 to 36.46 | 30.73 to 42.12 | 26.26 to 32.34 |
| cal.hyst_rail_mv, after | 20 to 50 mV | 28.92 to 36.86 | 31.34 to 42.29 | 27.30 to 33.08 |

The same configuration's `trip` bench, run as `signoff sim signoff/blurail_monitor.toml trip
--corner tt,ss_cold,ff_hot -j 1` on commit 9cdbe37, and its `vi_loop` bench, run the same way
with `-j 2` on commit 67c883f (bm_ref, bm_comp and bm_dac extracted, the rest schematic, and
the same layout in both), gave the figures below against the CI run on commit a510979. The
trim codes that `trip` picks are still the ones held in `bench/whole.spice` (`trim_code_held`
is 0 at every corner).

| Figure | Limit | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|---|
| trip.fall_v | 1.45 to 1.55 V | 1.496 / 1.497 / 1.526 | 1.495 / 1.497 / 1.525 |
| trip.hyst_mv | 20 to 50 mV | 31.82 / 35.48 / 29.59 | 32.98 / 36.76 / 30.61 |
| vi_loop.pm_comp_deg | at least 45 deg | 68.25 / 75.49 / 59.98 | 68.82 / 75.94 / 60.63 |

The `sim` and `iq` benches at tt only (`signoff sim signoff/blurail_monitor.toml sim iq --corner
tt -j 2` on commit f39fd0c) gave a brown-out assertion delay of 0.951 us (0.966 us in CI), a
release 84.61 us after power-up (84.61 us) and 9.111 uA of quiescent current (9.111 uA). The
other corners of those benches were not run.

The hysteresis rose by about 1.2 mV at every corner, in the block's own configuration as well.
Part of it comes from the new finger widths of the pair and the hysteresis mirror, which fall
in other model bins. On the schematic, `signoff sim bench/extra.toml comp_block --corner
tt,ss_cold,ff_hot --schematic -j 1` on commit c1c7f8d gave 15.60 and 17.60 mV at the input at
tt and ss_cold, against 15.5 and 17.2 mV before the split (`doc/notes_comp_dac.md`), or about
0.2 and 0.7 mV at the rail. The delay, the supply current and the pair's Vds at a 1.40 V rail
were unchanged there. The rest is the changed wiring, which we have not broken down further.

The planted layout fault of the core is bm_ref's.

## Problems met

**Every via was refused.** The kit's contact procedures measure the box in internal units, and
the script works in microns, so each via looked 200 times too small. The script switches to
internal units around those calls.

**No cell named bm_comp.** Saving the .mag under `build/layout/` renamed the top cell to the
path. The script writes only the GDS.

**Dummies counted as devices.** The pair's end fingers first had their gates on vss, with drain
and source on the neighbouring drain net, and LVS kept them. LVS only drops a device whose
terminals are all on one net, so every dummy has its gate on the net of its columns.

**Metal1 notches and a small metal3 area.** The mcon landing on a ring tie was 5 nm wider on
each side than the tap line below it, which left notches under the minimum spacing. The stepped
columns of the narrow single devices also ran into the ring-tie drop beside them. The landing
matches the line, only devices whose columns are closer than 0.6 um step outwards, and lone
via2 landings get a larger metal3 pad.

**Via stack too close to the capacitor.** With the Miller capacitor at 26 by 26 um, the metal3
landing of the via stack on `hgate` sat within 1.34 um of the capacitor's bottom plate (capm.11
in Magic, capm.2b_a in KLayout). The channel above the capacitor starts 1.6 um above the plate.

**A slow out2.** In an early floorplan the first inverter sat at the far end of its tier, and
`out2` ran along two channels to it and back to its trunk. The extraction put 86 fF on that node,
and the comparator's small-overdrive decisions slowed enough to spoil the calibration
(`doc/notes_comp_dac.md`). The first redraw of the first stage had the same fault in another
form: with the mirror between the steering switches and the inverters and every trunk of the
second stage on the right edge, `out2` had 95.7 fF. The inverters now follow the steering
switches, and the trunks of `out2`, `fold` and the logic nets sit between the inverters and the
mirror, which gives 39.9 fF.

**hyst_en shorted to hyst_enb.** In the first redraw the inverter pfets were placed from their
own cursor, so they drifted against their nfets. The stepped drain column of the hyst_en
inverter's pfet, on its way down to `hyst_enb`, ran 0.085 um from the gate riser of its nfet
on its way up to `hyst_en`, and LVS found the two nets joined. Each inverter pfet is now
centred over its nfet, which keeps its columns 0.47 um clear of the nfet's gate riser.
