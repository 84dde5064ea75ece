# bm_dac layout

The trim DAC is drawn by `layout/bm_dac.tcl`, a Magic script that places the kit's device
generators and draws every wire itself. It is built from the project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_dac.tcl

which writes `build/layout/bm_dac.gds`. The picture `doc/layout_bm_dac.png` comes from
`$PYTHON_EXE layout/png.py bm_dac`.

![bm_dac](layout_bm_dac.png)

## Floorplan

The block is 175.6 um by 131.7 um (23,131 um2 in the same run).

| Region | Content |
|---|---|
| left | unit resistor, 30 res_high_po_0p35 segments (l = 102) side by side, all vertical, joined in a serpentine by metal1 at alternate ends; vset and the vss end both at the bottom |
| bottom centre | unit array, 10 by 7 nfet_01v8 4/8 devices, 40 active units inside a ring of 30 dummies |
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

The units sit in a common centroid on the 8 by 5 active grid. Every position has its partner
mirrored through the centre, and each bit takes whole pairs, so every bit's centroid is the
array's centre. The single units (bit 0, the zero unit, the half unit and one of the seven diode
units) are paired with each other across the centre.

| | | | | | | | |
|---|---|---|---|---|---|---|---|
| 4 | 3 | 4 | 2 | D | 4 | 3 | 4 |
| D | 4 | 3 | 1 | 4 | 2 | 4 | D |
| 4 | H | 3 | 0 | Z | D | 3 | 4 |
| D | 4 | 2 | 4 | 1 | 3 | 4 | D |
| 4 | 3 | 4 | D | 2 | 4 | 3 | 4 |

Digits are the bit a unit belongs to, D the diode, Z the zero unit and H the half unit. All units
face the same way, with their gates joined by one metal1 line a row. Each row carries up to six
metal2 drain tracks over the devices, which leave to the right. The dummies have gate, drain
and source on vss.

The source pfets and the copy are in one row in one orientation, with the copy in the middle
(src0, src1, copy, src2, src3). The resistor segments are identical and parallel. The error
amplifier's pair stands side by side, not in a common centroid. Its offset moves the unit current
by vref over its offset, well under 1 % of the LSB for a few mV, and it moves every unit alike.

## Sign-off

The figures below are from the CI run of 2026-12-25 on a fresh clone of commit 5a3a039
(`signoff run signoff/bm_dac.toml`, signoff 1.6c). The offset rows are on the extracted bm_dac.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | pass, no violation |
| LVS | pass |
| extraction (capacitance only) | pass |
| area (`bm_dac.area_um2`) | 23,131 um2 |
| lock | the copied limits match the locked ones |
| offset_after_cal at tt, 20 samples (extracted bm_dac) | -0.86 to +1.09 mV, pass |
| same at ss_cold | -0.62 to +1.50 mV, pass |
| same at ff_hot | -0.45 to +1.15 mV, pass |
| verdict | SIGNOFF PASS |

An earlier run of the same configuration (`build/signoff_bm_dac`, with the comparator's
half-size second-stage copies) gave 106 devices and 12 ports matched in LVS and 1024 fF of
wiring.

The row's bench is `bench/cal_dac.sp`, which holds bm_dac as its only listed cell and includes
bm_ref, bm_calsw and bm_comp as schematics. It runs the sequencer in co-simulation, so
`make rtl` must have built `build/rtl/bm_seq.vvp` first, or the row gives no value. Density and
antenna rules were not run (the tool runs neither on a block like this).

## Problems met

**Trunk below its first track.** The ngate trunk started above the lowest drain track of the
first row, so that track's via2 stood alone (met3 minimum area). The trunks now start 2 um
lower.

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
