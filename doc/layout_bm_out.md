# bm_out layout

The reset output gate is drawn by `layout/bm_out.tcl`, a Magic script that places the kit's
device generators and draws every wire itself. It is built from the project's root with

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_out.tcl

which writes `build/layout/bm_out.gds`. The picture `doc/layout_bm_out.png` comes from
`$PYTHON_EXE layout/png.py bm_out`.

![bm_out](layout_bm_out.png)

## Floorplan

The block is 18.8 um by 11.7 um (219.96 um2, `bm_out.area_um2` of the sign-off run below). It
has one pfet row over one nfet row, in five columns.

| Column | x (um) | pfet, flipped | nfet | Gate |
|---|---|---|---|---|
| 1 | 2.2 | xpn4, lvt 0.42/1 | xnn4, 0.42/1, source on vss | cal_done |
| 2 | 5.6 | xpn3 | xnn3 | cmp |
| 3 | 9.0 | xpn2 | xnn2 | ref_ok |
| 4 | 12.4 | xpn1 | xnn1, drain on all_b | por_ok |
| 5 | 16.4 | xpo, 1/0.35 | xno, lvt 1/0.5 | all_b |

The pfet row is turned upside down, so that the gates of both rows face the channel between
them. Each column has one metal2 line from its pfet gate down to its nfet gate, and each input
comes in on a metal3 track from the left edge to its own column. The output inverter is in the
last column, next to the end of the stack that drives it, and `rst_n` leaves on the right.

The NAND4 stack runs from vss in column 1 to `all_b` in column 4. Neighbouring nfets are joined
by a metal2 strap from the right stripe of one to the left stripe of the next, so the inner
nodes `stack1` to `stack3` are 0.56 fF of wiring each. The four pfet drains meet on a metal3
track above the pfet row. A metal2 line in the gap between columns 4 and 5 joins that track, the
end of the stack and the inverter's gates. The two output drains go right on metal2 to a line
at x = 18.0 um, which carries `rst_n` out to the edge on metal3.

Every device has its own guard ring, tied to vss (nfets) or vdd (pfets), and a source on its
rail is tied to its ring in metal1. One nwell covers the whole pfet row. The vdd rail (top) and
the vss rail (bottom) are metal3 across the full width, reached by metal2 stubs from the rings.

## Ports

| Port | Edge | Layer | Position (um) |
|---|---|---|---|
| por_ok | left | metal3 | y = 4.4 |
| ref_ok | left | metal3 | y = 5.2 |
| cmp | left | metal3 | y = 6.0 |
| cal_done | left | metal3 | y = 6.8 |
| rst_n | right | metal3 | y = 5.6 |
| vdd | top | metal3 rail, full width | y = 11.1 to 11.7 |
| vss | bottom | metal3 rail, full width | y = 0 to 0.6 |

## Sign-off

The figures below are from `signoff run signoff/bm_out.toml -j 2` (signoff 1.6c), with the
row on the extracted bm_out.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | pass, no violation |
| LVS | pass, 10 devices and 7 ports |
| extraction (capacitance only) | pass, 25.1 fF of wiring (`bm_out.wiring_fF`) |
| area (`bm_out.area_um2`) | 219.96 um2 |
| lock | the copied limits match the locked ones |
| brownout_assert_delay at tt (extracted bm_out) | 0.630 us, pass (at most 10) |
| same at ss_cold | 0.705 us, pass |
| same at ff_hot | 0.461 us, pass |
| verdict | SIGNOFF PASS |

The row's bench is `bench/sim.sp`, the power-up, the 100 ns step to 1.40 V and the fall of the
models configuration. The deck includes all seven block schematics besides the top level. Here
signoff drops its copy of bm_out and supplies the extraction, and the other six blocks stay
schematics (the run's `cells.spice` holds only the extracted bm_out and the kit's buffer). In the
models configuration all seven blocks are listed, so signoff drops every copy. Both runs of
`signoff sim signoff/blurail_monitor.toml sim --corner tt --samples 0`, before and after the
includes were added, gave the same `cells.spice`, the same `run.sp` and the same printed figures.

Without mismatch at tt, `signoff sim signoff/bm_out.toml sim --corner tt --samples 0` gave
`assert_us` = 0.6299 us on the extracted block and 0.6284 us with `--schematic`. The models
configuration's run of the same bench at tt gave 1.10 us. There bm_ref, bm_comp and bm_dac are
extracted and bm_out is a schematic, so that figure does not compare bm_out's layout with its
schematic.
