# bm_ref layout

![bm_ref](layout_bm_ref.png)

The layout is built by `layout/bm_ref.tcl`, which places the kit's own Magic generators and
draws the wiring itself. Run it from the project root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_ref.tcl

It writes `build/layout/bm_ref.gds`. The picture above comes from
`$PYTHON_EXE layout/png.py build/layout/bm_ref.gds doc/layout_bm_ref.png`.

## Floorplan

The block is 268.9 um by 84.0 um (22,595 um2). Devices sit in two rows with two m3 routing
channels between them.

| Row | Contents, left to right |
|---|---|
| bottom | ratio resistors xrs, xcrs, xrsr, then xro, xcrx, xrf; the K device row; xcm2, xsn; xms2, xms3, xmd; the logic nfets |
| top | MIM capacitors xcp, xcn, xcc; the pfet mirror row; xms1, xdcs; MOS capacitors xcv, xcf, xcd; the logic pfets, placed above their nfets |

Every device terminal drops a vertical m2 stub into the channel next to its row, where each net
has one horizontal m3 track. The bottom row uses channel A and the top row channel B, so the
stubs of the two rows never cross. A net used by both rows gets an m2 riser at the left or right
end of the block, whichever is nearer its devices. The channels share their last track, which is
`pbias`.

The track order matters more than it looks. Each bias net runs beside the rail it is referred to
(`nbias`, `vref`, `start` and the source nodes beside vss, `pbias`, `canary` and `cdrain` beside
vdd), and the logic nets run between the two rails. Port labels (`vdd`, `vss`, `vref`, `nbias`,
`pbias`, `ref_ok`) are on the channel A tracks.

## Matching

- The K device is four 2/4 units of xm2 around the xm1 unit (2-1-2), all in one orientation, on
  shared guard bars with a shorted dummy at each end.
- Each 10/4 pfet of the mirrors is two 5/4 halves, placed symmetrically in one row in one
  orientation: dummy, xcm3, xsp, xm3, xm4, xmo, xmo, xm4, xm3, xsp, xcm3, dummy.
- The source resistors xrs, xcrs and xrsr sit side by side, drawn as the generator's snake with
  vertical segments. Snake lengths were tuned so that the extracted lengths are within 0.02 % of
  the schematic's.

The schematic was changed to match: xm2 is four instances, and xm3, xm4, xmo, xcm3 and xsp are
two halves each. The dummies are only in the layout, since LVS drops shorted devices.

## Results

Figures from `signoff run signoff/bm_ref.toml -j 2` on 2026-12-25 ended in SIGNOFF PASS. DRC
(KLayout and Magic) was clean, LVS matched, and the planted fault was caught by LVS. The row
was met on the extracted netlist (capacitance only, 778 fF of wiring). The schematic column is
from `signoff sim signoff/bm_ref.toml ref_line --corner C --schematic` on the same day, after the
device split.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ref_line.dev_pct, extracted (%) | 1.2934 | 1.3668 | 1.2453 | 2 |
| ref_line.dev_pct, schematic (%) | 1.2932 | 1.3666 | 1.2451 | |

We also ran the other reference benches on the extracted block with a scratch configuration
that is not committed. ref_start.settle_fast_us was 3.26, 3.66 and 2.35 us (schematic 2.89, 3.47,
2.16), ref_loop.gain_peak_db -6.01, -6.13 and -5.93 dB (as on the schematic), and
ref_tc.drift_ppm 31.9, 22.3 and 63.4 ppm/C (as on the schematic), at tt, ss_cold and ff_hot.

## Where the layout differs from the schematic

- `ref_ok` is released a few us later, because the wiring slows the start-up
  (ref_start.ok_delay_fast_us 38.7, 45.0 and 31.2 us against 36.9, 43.0 and 29.8 us). At ss_cold
  the release in the `ref_ok` bench then comes at 60.0 us instead of 57.9 us. That bench's step
  window opens at 59 us, so its ok_step_min_v reads 0 V there, although the step itself does
  not pull `ref_ok` low.
- A 100 ns rail step from 1.98 to 1.62 V pulls `vref` 7 mV further down than on the schematic
  (minimum 0.782, 0.796 and 0.777 V against 0.790, 0.803 and 0.784 V), mostly through 27 fF
  from the `pbias` wiring to the substrate.
- A 0.5 us dip to 0.85 V pulls `ref_ok` low at ss_cold on the extracted block, but not on the
  schematic. The coarse POR asserts reset in that dip anyway.

Not run: mismatch, antenna and density rules, extraction with wire resistance, and the
whole-circuit benches with this layout in place of the schematic.

## Problems met

**Tcl integer division.** `expr {$w / 2}` with w = 1 gives 0, so the w = 1 devices were placed
0.5 um off and their vias shorted vdd to vss. Every size is now converted to double first.

**MIM top-plate contact.** Its m3 pad sat 0.4 um from the bottom plate (capm.2b needs 1.2 um and
capm.11 1.34 um) and was below the m3 area rule. The pad is now 0.5 um square and 1.9 um below
the plate.

**Unused gate pads.** The generator's far-side gate pad of the 0.15 and 0.35 um gates is below
the m1 area rule, so it is widened to 0.4 um.

**Notch between vss stubs.** The guard-ring stub and the last strip stub of the MOS capacitors
were 0.405 um apart, which left 0.125 um between their via2 pads. The guard contact moved out
to 0.6 um.

**Logic edges on the bias tracks.** With the tracks in alphabetical order, `okb` and `ref_ok`
ran beside `pbias` and `nbias` (35 fF each). The release edge of `ref_ok` put a 17 mV dip on
`vref` at 67 us at ss_cold, which set dev_pct to 1.57 %. The same order put `pbias` beside `nbias`
and `vref`, so a rail step reached `vref` through 24 fF. The track order above fixed both.
