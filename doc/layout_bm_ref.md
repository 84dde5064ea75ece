# bm_ref layout

![bm_ref](layout_bm_ref.png)

The layout is built by `layout/bm_ref.tcl`, which places the kit's own Magic generators and
draws the wiring itself. Run it from the project root:

    mkdir -p build/layout
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_ref.tcl

It writes `build/layout/bm_ref.gds`. The picture above comes from
`$PYTHON_EXE layout/png.py bm_ref`.

## Floorplan

The block is 287.9 um by 83.2 um (23,960 um2). Devices sit in two rows with two m3 routing
channels between them.

| Row | Contents, left to right |
|---|---|
| bottom | ratio resistors xrs, xcrs, xrsr, then xro, xcrx, xrf; the K device row; xcm2, xsn; the start-up group xms1, xms2, xms3, xdst; xmd; the logic nfets |
| top | MIM capacitors xcp, xcn, xcc; the pfet mirror row; xdcs; MOS capacitors xcv, xcf, xcd; the logic pfets, placed above their nfets |

Every device terminal drops a vertical m2 stub into the channel next to its row, where each net
has one horizontal m3 track. The bottom row uses channel A and the top row channel B, so the
stubs of the two rows never cross. A net used by both rows gets an m2 riser at the left or right
end of the block, whichever is nearer its devices. The channels share their last track, which is
`pbias`.

The track order matters more than it looks. Each bias net runs beside the rail it is referred to
(`nbias`, `vref`, `start` and the source nodes beside vss, `pbias`, `canary` and `cdrain` beside
vdd), and the logic nets run between the two rails. The start-up devices sit together, because
the `start` node moves on nA and its wiring slowed the start-up on a slow ramp. Port labels
(`vdd`, `vss`, `vref`, `nbias`, `pbias`, `ref_ok`) are on the channel A tracks.

## Matching

- The K device is four 2/4 units of xm2 around the xm1 unit (2-1-2), all in one orientation, on
  shared guard bars with a shorted dummy at each end.
- The 10/4 pfets sit in one row in one orientation on shared guard bars, with a dummy at each
  end: xsp, xcm3, xm4, xm3, xmo. They are not split into interleaved halves, see below.
- The source resistors xrs, xcrs and xrsr sit side by side, drawn as the generator's snake with
  vertical segments. Snake lengths were tuned so that the extracted lengths are within 0.02 % of
  the schematic's.

The schematic was changed to match the drawn device forms: xm2, xcm2 and xsn are four 2/4
instances each instead of one nf = 4 device. At tt this changes nothing. At ss_cold and ff_hot
`vref` moves by about 3 mV, because the models treat nf = 4 differently from four devices. The
dummies are only in the layout, since LVS drops shorted devices.

## Results

`signoff run signoff/bm_ref.toml -j 2` on 2026-12-25 ended in SIGNOFF PASS. DRC (KLayout and
Magic) was clean, LVS matched, and the planted fault was caught by LVS. The row was met on the
extracted netlist (capacitance only, 772 fF of wiring). The schematic figures are from
`signoff sim ... --schematic` runs on the same day, on the schematic as now committed.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ref_line.dev_pct, extracted (%) | 1.3149 | 1.4012 | 1.2591 | 2 |
| ref_line.dev_pct, schematic (%) | 1.3147 | 1.4010 | 1.2590 | |

We also ran the other reference benches on the extracted block, through a scratch
configuration that lists them and is not committed.

| Figure | tt | ss_cold | ff_hot | Schematic |
|---|---|---|---|---|
| ref_start.settle_fast_us (us) | 3.15 | 3.63 | 2.29 | 2.91, 3.52, 2.17 |
| ref_start.settle_slow_us (us) | 0 | 6.75 | 0 | 0, 1.77, 0 |
| ref_start.ok_delay_fast_us (us) | 33.3 | 37.0 | 27.9 | 31.5, 34.9, 26.6 |
| ref_loop.gain_peak_db (dB) | -6.01 | -6.13 | -5.92 | the same |
| ref_tc.drift_ppm (ppm/C) | 32.6 | 22.0 | 64.3 | the same |
| ref_ok trip below the 2 % point (mV) | 48 | 21 | 110 | 41, 14, 103 |
| ref_ok.vref_step_min_v, 1.98 to 1.62 V in 100 ns (V) | 0.781 | 0.796 | 0.770 | 0.787, 0.803, 0.773 |

With the extracted bm_ref and every other block as a schematic (a copy of the models
configuration with a `[[cell]]` layout entry for bm_ref), the whole-circuit benches `sim` and
`events` met all their rows at the three corners. sim.release_fast_us was 84.5, 87.5 and 78.5 us
(schematic 82.5, 85.5 and 76.5 us), and sim.assert_us 0.95, 0.87 and 0.85 us (schematic 0.76,
0.76 and 0.70 us).

Not run: mismatch, antenna and density rules, extraction with wire resistance, and the other
whole-circuit benches (`cal`, `trip`, `ramp_hold`, `pause`, `iq`) with this layout.

## Where the layout differs from the schematic

- The wiring slows the start-up, so `ref_ok` is released 1.3 to 2.1 us later, and on the 1 ms
  ramp at ss_cold `vref` settles 6.7 us after the rail passes 1.40 V instead of 1.8 us.
- A 100 ns rail step pulls `vref` 3 to 6 mV further than on the schematic, mostly through about
  24 fF from the `pbias` wiring to the substrate. In `sim`, on the step from 1.8 to 1.40 V at tt
  and ff_hot, `vref` dips 2 mV below the tap (0.7446 V against 0.7466 V) where the schematic
  stays 5 mV above it. Reset is still asserted within 0.95 us.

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

**Split pfet mirrors.** At first each 10/4 pfet was drawn as two interleaved 5/4 halves. The
halves fall in another model bin than the 10/4 pbias consumers and the 2/20 delay copy, so the
release delay grew from 31.5 to 36.9 us at tt on the schematic and the whole-circuit release
moved 5 us closer to its 100 us limit. The mirrors are whole 10/4 devices again.

**Long start node.** With xms1 in the top row and xdst among the logic, the `start` node carried
35 fF, and on the 1 ms ramp at ss_cold `vref` settled 12.3 us after 1.40 V. With the start-up
devices together it carries 7 fF and settles in 6.7 us.
