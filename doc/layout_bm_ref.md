# bm_ref layout

![bm_ref](layout_bm_ref.png)

The layout is built by `layout/bm_ref.tcl`, which places the kit's own Magic generators and
draws the wiring itself. Run it from the project root:

    mkdir -p build/layout
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bm_ref.tcl

It writes `build/layout/bm_ref.gds`. The picture above comes from
`$PYTHON_EXE layout/png.py bm_ref`.

## Floorplan

The block is 294.7 um by 84.8 um (24,982 um2). Devices sit in two rows with two m3 routing
channels between them.

| Row | Contents, left to right |
|---|---|
| bottom | the ratio resistor row (xrsr, xcrs, xrs, xro, xcrx); the filter resistor xrf; the K device row; xcm2, xsn; the start-up group xms1, xms2, xms3, xdst; xmd; the logic nfets |
| top | MIM capacitors xcp, xcn, xcc; the pfet mirror row; the two units of xdcs; MOS capacitors xcv, xcf, xcd; the logic pfets, placed above their nfets |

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

The pfet mirrors on `pbias` and `canary` are ten 10/4 units in one row, all in one orientation on
shared guard bars, with a shorted dummy at each end. Each of xsp, xcm3, xm4, xm3 and xmo is two
units, placed in mirror order about the row centre, so every device has its centroid at the
centre:

    dummy  xsp  xcm3  xm4  xm3  xmo | xmo  xm3  xm4  xcm3  xsp  dummy

The units stay at 10/4, in the model bin of the whole devices they replace, and each carries half
the branch current (0.25 uA). Their Vsg is about 40 mV lower at tt for it (operating point of
the schematic), which leaves more headroom for the K device. The delay source xdcs is two 2/20
units, because one wider device would fall in another bin, and xcrx is longer to hold the trip
of `ref_ok` (`ip/bm_ref.spice` gives the sizes and their reasons).

The K device is four 2/4 units of xm2 around the xm1 unit (2-1-2), all in one orientation, on
shared guard bars with a shorted dummy at each end.

The five res_high_po_0p69 resistors share one guard ring, side by side at their segment pitch
of 1.17 um, with xrs between its canary copy xcrs and xro, whose ratio to xrs sets `vref`. A
dummy segment closes each end of the row, so every end segment of a string has a poly neighbour
at the same spacing. The filter resistor xrf (0p35) is a row of its own with a dummy at each end.
The dummies are tied to the guard ring at both heads. Snake lengths were tuned so that the
extracted lengths are within 0.02 % of the schematic's.

The schematic matches the drawn units: every pfet mirror and xdcs are two instances, and xm2,
xcm2 and xsn four. The dummies are only in the layout, since LVS drops shorted devices.

## Results

The runs below compare main as it stood (commit 93cd4a1) with branch lay_ref at commit 002123e,
both on the extracted layout (capacitance only). `signoff run signoff/bm_ref.toml -j 2` on
002123e ended in SIGNOFF PASS: DRC (KLayout and Magic) was clean, LVS matched, the planted fault
was caught by LVS, and the row was met on the extracted block. The reference benches were run as
`signoff sim signoff/blurail_monitor.toml ref_line ref_start ref_tc ref_loop --corner C -j 2`,
`ref_ok` as `signoff sim bench/extra.toml ref_ok --corner C -j 2`, and the release delay as
`signoff sim signoff/blurail_monitor.toml sim --corner C -j 2`. In `sim`, bm_ref, bm_comp and
bm_dac are extracted and bm_div, bm_calsw, bm_por and bm_out are schematics. Each cell gives
before and after.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ref_line.dev_pct (%) | 1.315, 1.304 | 1.401, 1.380 | 1.259, 1.251 | at most 2 |
| ref_line.vds_k_v at 1.40 V (V) | 0.271, 0.312 | 0.175, 0.207 | 0.403, 0.456 | |
| ref_start.settle_fast_us (us) | 3.15, 3.90 | 3.63, 4.26 | 2.29, 3.09 | at most 20 |
| ref_start.settle_slow_us (us) | 0, 0 | 6.75, 0 | 0, 0 | at most 20 |
| ref_tc.drift_ppm (ppm/C) | 32.6, 34.7 | 22.0, 23.7 | 64.3, 67.9 | at most 150 (stretch) |
| ref_tc.v27 (V) | 0.8014, 0.8025 | 0.8068, 0.8078 | 0.8009, 0.8020 | |
| ref_loop.gain_peak_db (dB) | -6.01, -6.03 | -6.13, -6.15 | -5.92, -5.94 | at most -1 |
| ref_start.ok_delay_fast_us (us) | 33.4, 31.1 | 37.1, 33.9 | 28.0, 26.1 | |
| ref_ok.ok_trip_v, slow fall (V) | 1.212, 1.208 | 1.293, 1.291 | 1.104, 1.100 | |
| rail where vref is 2 % low, slow fall (V) | 1.260, 1.241 | 1.313, 1.291 | 1.215, 1.202 | |
| ref_ok.vref_step_min_v, 1.98 to 1.62 V in 100 ns (V) | 0.781, 0.775 | 0.796, 0.795 | 0.770, 0.757 | |
| sim.release_fast_us (us) | 84.61, 82.61 | 87.61, 85.61 | 78.60, 77.60 | at most 100 |
| sim.assert_us (us) | 0.966, 1.073 | 1.127, 1.206 | 0.673, 0.786 | at most 10 |
| sim.vref_step_min_v, step to 1.40 V (V) | 0.740, 0.732 | 0.756, 0.749 | 0.740, 0.731 | |
| sim.vref_margin_mv, 8 mismatch samples (mV) | 41.2 to 79.1, 51.9 to 74.6 | 42.9 to 79.9, 53.3 to 74.7 | 53.8 to 93.3, 65.4 to 88.9 | at least 0 |
| bm_ref.wiring_fF (fF) | 772, 869 | | | |

The reference itself barely moves: `vref` rises by 1 mV, the line figure by at most 0.02
percentage points and the drift by 2 to 4 ppm/C. The lower Vsg of the half-current units gives the K device
32 to 53 mV more drain voltage at 1.40 V, so `vref` reaches its 2 % band at a rail 13 to 22 mV
lower. xcrx was lengthened to keep `ref_ok`'s trip where it was (within 5 mV). With twice the pfet
gate area on `pbias` and `canary`, the fast start-up takes 0.6 to 0.8 us longer and a rail step
pulls `vref` 2 to 13 mV further. The shorter release delay (the two xdcs units carry 37 nA against 34 nA for the
single device, operating point of the schematic at tt) releases reset 1 to 2 us earlier in `sim`.

Over the 8 mismatch samples of `sim` (fixed seeds), the lowest `vref` in the step to 1.40 V
spread with a sigma of 7.4, 6.8 and 8.0 mV at tt, ss_cold and ff_hot, against 12.3, 11.7 and
13.1 mV before, and the worst margin of the tap over `vref` rose by 10 to 12 mV. Eight samples
are few, and the draws differ because the number of devices changed, so this shows the trend of
the interleaved units rather than a measured mismatch figure. Reset is asserted 0.08 to 0.11 us
later after the step, still far inside the 10 us limit.

Not run: mismatch on the reference benches, antenna and density rules, extraction with wire
resistance, and the other whole-circuit benches (`cal`, `trip`, `ramp_hold`, `pause`, `events`,
`iq`) with this layout.

## Where the layout differs from the schematic

Schematic runs on 002123e (the same commands with `--schematic`) against the extracted figures
above:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_line.dev_pct, schematic (%) | 1.304 | 1.379 | 1.251 |
| ref_start.settle_fast_us, schematic (us) | 3.55 | 3.82 | 2.87 |
| ref_start.ok_delay_fast_us, schematic (us) | 29.3 | 32.1 | 24.7 |
| ref_ok.ok_trip_v, schematic (V) | 1.214 | 1.298 | 1.105 |

The wiring slows the start-up, so `vref` settles 0.2 to 0.4 us later and `ref_ok` is released
1.4 to 1.8 us later. On the slow fall `ref_ok` trips 5 to 7 mV lower. The row figures agree
within 0.001 percentage points. On the 1 ms ramp at ss_cold `vref` now settles by the time the
rail passes 1.40 V in both, where main's layout took 6.7 us.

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
halves fall in another model bin than the 2/20 delay copy, so the release delay grew from 31.5
to 36.9 us at tt on the schematic and the whole-circuit release moved 5 us closer to its 100 us
limit. The mirrors then went back to whole 10/4 devices, which left them without interleaving.
They are now two 10/4 units each, which keeps the bin, and the delay copy is two 2/20 units.

**ref_ok trip after the split.** With the mirror units at half current the canary's pfet diode
has a smaller Vsg, so `ref_ok` tripped about 40 mV lower on a slow fall (1.170 V at tt
extracted against 1.212 V). xcrx went from 500 to 700 um (28 segments), which put the trip back
within 5 mV of main's at every corner. The trip measured at each corner is in
`doc/notes_whole_circuit.md`.

**Resistor implant slot.** With each snake its own cell, Magic made the poly-resistor implant
cell by cell and left a 0.05 um slot between xcrs and xrs, whose ends line up (rpm.2). The row's
resistors are flattened into the block, so that the implant is made once over the row.

**Delay source wells.** The two xdcs units first sat 0.8 um apart, closer than the n-well
spacing of 1.27 um (nwell.2a). They are now 1.5 um apart, like the other pfets of the top row.

**Long start node.** With xms1 in the top row and xdst among the logic, the `start` node carried
35 fF, and on the 1 ms ramp at ss_cold `vref` settled 12.3 us after 1.40 V. With the start-up
devices together it carries 7 fF and settles in 6.7 us.
