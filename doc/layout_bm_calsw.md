# bm_calsw layout

The calibration switches are drawn by `layout/bm_calsw.tcl`, a Magic script that places the
kit's device generators and draws every wire itself. It is built from the project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_calsw.tcl

which writes `build/layout/bm_calsw.gds`. The picture `doc/layout_bm_calsw.png` comes from
`$PYTHON_EXE layout/png.py bm_calsw`.

![bm_calsw](layout_bm_calsw.png)

## Floorplan

The block is 16.4 um by 37.4 um (613.36 um2, `bm_calsw.area_um2` of the sign-off run below). It
runs from x = 0 to 16.4 um and from y = -16.8 to 20.6 um, and its mirror axis is y = 0. The inp
half lies above the axis and the inn half below it, as its mirror image. Each switch set is one
row of three devices, all w = 1 um and l = 0.5 um, with the n-lvt device at x = 5.6 um, the
native device at 9.6 um and the p-lvt device at 13.6 um.

| Row | y (um) | Devices | Path |
|---|---|---|---|
| inverter | 19.0 | xinv_n, xinv_p | cal_en to cal_enb |
| 2, upside down | 11.2 | xtap_n, xtap_x, xtap_p | tap to inp, open during calibration |
| 1 | 5.2 | xcal_n, xcal_x, xcal_p | vref to inp, closed during calibration |
| -1, upside down | -5.2 | xref_n, xref_x, xref_p | vref to inn, always on |
| -2 | -11.2 | three shorted dummies | none |

Every device has its own guard ring, tied to vss (nfets, native included) or vdd (pfets). Pins
come up to metal2 through via1 and run in metal2 stubs to horizontal metal3 tracks, in three
channels a half.

| Channel | Tracks, inp half (y in um) | Tracks, inn half |
|---|---|---|
| A, on the axis | vss 0, inp 0.8, vss 1.6, vref 2.4, vdd 3.2 | the mirror, with inn at -0.8 |
| B, between the rows | cal_en 7.4, cal_enb 8.2, cal_en 9.0 | vdd, vss, vdd |
| C, outside row 2 | vdd 13.4, tap 14.2, vss 15.0, inp 15.8, vss 16.6, vdd 17.4 | vdd at -13.4, vss at the four others |

Rows 1 and -1 drop their sources, drains and rings into channel A, and rows 2 and -2 theirs
into channel C. The gates of both rows of a half rise into channel B, whose middle track is
flanked by two tracks of one net, so that the stubs of the two rows in one column never overlap.
On the inn side those tracks carry the rails on which the always-on set and the dummies have
their gates.

Two metal4 spines at the left end carry vss (x = 1.0 um) and vdd (x = 2.0 um) over the whole
height, with a via3 to every rail track. Next to them, metal2 links join vref on the axis to
both vref tracks, the axis shield to the vss tracks beside inp and inn, and cal_en and cal_enb
from the inverter down to channel B. At the right end a metal2 link at x = 15.4 um takes inp
from channel C down to channel A.

The inverter sits at the top edge, above the tap row, and its gates meet the cal_en track on
that edge. cal_en and cal_enb come no nearer the inp and inn tracks of channel A than channel B,
and they are never crossed by an inp wire.

## Matching

The inp and inn halves are mirror images about y = 0. Row -1 is row 1 turned upside down, so
that the set from vref to inn has the same devices at the mirrored places of the set from vref
to inp, with the same guard rings, stubs and tracks. In channel A, inp and inn run side by side
to the right edge at y = +0.8 and -0.8 um, with the axis vss track between them and a vss track
at +1.6 and -1.6 um on their other sides. Both vref tracks run from the same link.

The inp half has two switch sets and the inn half one. The inn side therefore has no device
where the tap set sits, and row -2 places the same three devices there as shorted dummies. Their
pins sit on their body's rail (the nfets on vss, the pfet on vdd), so LVS drops them and they
conduct nothing. With them, row -1 has the same neighbours as row 1, and the tracks of channel C
are mirrored as vss.

What the dummies cannot match is the electrical load of the tap set. inp carries the drains of
six devices and inn of three, and the tap set's gate overlap and its leakage from tap reach inp
alone. inp also has channel C's track and the link at the right end. In the extraction of the
sign-off run below, inp has 10.04 fF of wiring capacitance and inn 4.68 fF. The mirrored part
matches, since each input has 0.99 fF to vref. The difference is mostly to vss (6.81 fF against
3.23 fF), and inp has 1.03 fF to tap. Its wiring to the switching nets is 0.19 fF to cal_en and
0.24 fF to cal_enb.

The written GDS was compared with its mirror image about y = 0 by an XOR of each merged layer in
KLayout, over the switch rows and their channels (x from 4.2 um, |y| up to 16.8 um). Wells,
diffusion, implants, poly, contacts, local interconnect and metal1 agree exactly. The metal2 and
metal3 that differ are the inp link between y = 0.8 and 1.6 um (its vss mirror stops at -1.6 um,
so that it never reaches inn), the dummy pfet's stubs, which end on the vdd track at -13.4 um,
and the longer end of that track, the inverter's vss stub at the top, and the ends of the tap
and inp tracks of channel C, whose vss mirrors run on to the spine and to x = 16.0 um. All of
them are at least 12 um from the inp and inn tracks of channel A, except the link.

## Ports

| Port | Edge | Layer | Position (um) |
|---|---|---|---|
| tap | left | metal3 | y = 14.2 |
| vref | left | metal3 | y = 0 |
| inp | right | metal3 | y = 0.8 |
| inn | right | metal3 | y = -0.8 |
| cal_en | top | metal3, track from x = 2.8 to 8.8 | label at x = 3.0 |
| vss | bottom | metal4 spine | x = 1.0 |
| vdd | bottom | metal4 spine | x = 2.0 |

## Sign-off

The figures below are from `signoff run signoff/bm_calsw.toml -j 2` (signoff 1.6c), with the
offset row on the extracted bm_calsw and the other blocks as schematics.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | pass, no violation |
| LVS | pass, 11 devices and 7 ports (the 3 dummies dropped) |
| extraction (capacitance only) | pass, 56.5 fF of wiring (`bm_calsw.wiring_fF`) |
| area (`bm_calsw.area_um2`) | 613.36 um2 |
| lock | the copied limits match the locked ones |
| offset_after_cal at tt, 20 samples (extracted bm_calsw) | -0.47 to +0.90 mV, pass |
| same at ss_cold | -0.62 to +1.20 mV, pass |
| same at ff_hot | -0.41 to +0.97 mV, pass |
| verdict | SIGNOFF PASS |

In the same runs the raw offset (`offset_raw_mv`) spread with a sample standard deviation of
3.47, 3.85 and 3.23 mV at tt, ss_cold and ff_hot. Without mismatch at tt,
`signoff sim signoff/bm_calsw.toml cal --corner tt --samples 0` gave an offset after calibration
of 0.146 mV on the extracted block and 0.149 mV with `--schematic`.

The row's bench is `bench/cal_block.sp`, which `signoff/bm_dac.toml` runs as well. It includes
the schematics of bm_ref, bm_calsw, bm_comp and bm_dac, and signoff drops the deck's copy of the
cell that a configuration lists and supplies its extraction. This was read from the netlists of
one run at tt in each configuration. In bm_calsw's, `cells.spice` holds the extracted bm_calsw
and `run.sp` the schematics of bm_ref, bm_comp and bm_dac. In bm_dac's, `cells.spice` holds the
extracted bm_dac and `run.sp` the schematics of bm_ref, bm_calsw and bm_comp, with no copy of
bm_dac. The bench runs the sequencer in co-simulation, so `make rtl` must have built
`build/rtl/bm_seq.vvp` first. Density and antenna rules were not run.

## Problems met

**Tcl names.** Procedures named `switch` and `port` replaced Tcl's `switch` and Magic's `port`
command. Magic went on after the errors and wrote a GDS with no devices in it, and that GDS was
DRC clean. The procedures are now `device` and `portlabel`.

**Dummy pfet.** With its source and drain on the vss tracks of channel C and its gate on vdd,
the dummy pfet was not dropped by LVS, which then counted four p-lvt devices against three. Its
source, drain and gate now go to the vdd track at -13.4 um, the rail of its body.
