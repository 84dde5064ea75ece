# Reference and coarse POR

## Reference (bm_ref)

The bias core is a beta multiplier with K = 4. The unit device xm1 is an nfet_01v8_lvt 2/4
diode on `nbias`, and xm2 is four such fingers with a res_high_po_0p69 of 250 um (about 120 kohm)
in its source. Each pfet_01v8 mirror is two 10/4 units, so each branch carries the 0.5 uA
that the interface promises at 0.25 uA a unit. The units interleave in one row of the layout and
stay in the model bin of a 10/4 device. The pfet diode branch holds only one diode drop plus xm2
and its resistor. At 1.40 V and ss_cold xm2 still has 0.21 V across it.

`pbias` is bypassed to vdd and `nbias` to vss with about 0.5 pF of MIM each, and `vref` has an
nfet MOS capacitor to vss. A 100 ns rail step therefore leaves every gate-source voltage in
place. The start-up pull-up is a long pfet gated by `vref`, so it is off once the output branch
runs. It drives an nfet that pulls `pbias` towards vss, and an nfet on `nbias` turns it off once
the loop carries current.

The output branch is a pair of 10/4 pfet units from `pbias` into a res_high_po_0p69 of 380 um in series with
an nfet_01v8 1/6 diode. We first placed a bare diode at the fixed-current zero-TC density
(3.4 uA per um at L = 4), as planned. Because the loop current rises with temperature, that
version drifted by 480 to 540 ppm/C. The diode now runs well below the zero-TC density, and the
resistor adds a small PTAT term, so `vref` is 0.80 V with a nearly flat curve at every corner.
Note that this changes the interface: the divider ratio at code 8 must be about 0.80/1.50 = 0.534
rather than 0.593. With 0.593, the trip would sit near 1.35 V.

### ref_ok

A canary copies the xm3-xm2 branch. It uses the same devices but has an extra 240 kohm in the
drain of its K device (xcrx, 700 um), so it leaves saturation before the loop does. A
copy of the canary current is compared with a replica of xm2 that has more source degeneration.
The replica sinks about 0.8 I0 and follows the loop current only weakly. The comparison node is
squared by an inverter and then passes through three stages:

1. A low-pulse filter. The node discharges through 600 kohm of poly into 3.4 pF, and a Schmitt
   trigger follows. The resistor keeps this time independent of the bias, which is weak in
   just the case where the stage has to act.
2. A release delay. Two 2/20 pfet copies of `pbias` (about 37 nA together) charge 1.5 pF, and a Schmitt
   trigger follows. The filtered fault clears the capacitor at once. The capacitor is also held
   clear while the start-up node is high, because the start-up kick overdrives `pbias`.
3. An output inverter.

No clock is used.

## Coarse POR (bm_por)

A res_high_po tap (ratio 0.73) is compared with the gate of an nfet_01v8 diode (two stacked
0.5/20 devices). The diode is fed from the rail through 2.1 Mohm, which puts it near its zero-TC
density at a 1.2 V rail. The comparison uses two half copies of the diode, one driven by the tap
and one by the diode's own gate, with a pfet_01v8_lvt 6/12 mirror between them. The two copies
carry equal current exactly when the tap equals the diode voltage. A Schmitt trigger follows,
then a MOS-capacitor delay that acts on release only, and then an output stage. The output stage
has a weak pull-up and a strong pull-down, so `por_ok` stays near vss at rails below every
threshold. The POR draws 1.18 uA at 1.8 V and tt (operating point).

## Results

The results below are for schematics at the three corners, from `signoff sim` runs of the
benches in `bench/`. The rail is fed through 10 ohm and every output is loaded as described in
each deck. The bm_ref rows come from runs on branch lay_ref at commit 002123e (`ref_line`,
`ref_start`, `ref_loop` and `ref_tc` in the models configuration, `ref_ok` in
`bench/extra.toml`, each with `--schematic`). The POR rows are from the earlier runs of bm_por,
which has not changed since.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ref_line.dev_pct (%) | 1.30 | 1.38 | 1.25 | 2 |
| ref_line.vds_k_v at 1.40 V (V) | 0.312 | 0.207 | 0.456 | |
| ref_line.vsd_mirror_v at 1.40 V (V) | 0.888 | 0.843 | 0.934 | |
| ref_line.vsd_out_v at 1.40 V (V) | 0.608 | 0.596 | 0.605 | |
| ref_start.settle_fast_us | 3.55 | 3.82 | 2.87 | 20 |
| ref_start.settle_slow_us | 0 | 0 | 0 | 20 |
| ref_loop.gain_peak_db | -6.03 | -6.15 | -5.94 | -1 |
| ref_tc.drift_ppm (ppm/C) | 35 | 24 | 68 | 150 (stretch) |
| ref_tc.dev_cold_pct (%) | 0.15 | 0.32 | -0.19 | 1.2 (budget) |
| ref_tc.dev_hot_pct (%) | 0.57 | 0.39 | 0.93 | 1.2 (budget) |
| ref_tc.v27, vref at 27 C (V) | 0.802 | 0.808 | 0.802 | |
| por.fall_v (V) | 1.220 | 1.256 | 1.176 | 1.05 to 1.35 |
| por.rise_v (V) | 1.250 | 1.286 | 1.207 | |
| ref_ok.ok_trip_v, slow fall (V) | 1.214 | 1.298 | 1.105 | |
| rail where vref is 2 % low, slow fall (V) | 1.239 | 1.292 | 1.200 | |
| ref_ok.ok_fall_us, step to 0.85 V | 4.2 | 5.7 | 3.0 | |
| ref_ok.ok_rise_us, after return to 1.8 V | 32.4 | 36.1 | 26.6 | more than 20 |
| ref_start.ok_delay_fast_us, after vref settles | 29.3 | 32.1 | 24.7 | more than 20 |

At 1.8 V and tt, bm_ref draws 2.46 uA, including ref_ok. A 100 ns step of the rail from 1.98
to 1.62 V, or from 1.8 to 1.40 V, leaves `ref_ok` high at every corner. A 0.5 us dip to 0.85 V
leaves it high at ff_hot but pulls it low at tt and ss_cold. This is expected: the loop needs
about 2 us to recover after such a dip, so the loop is starved for longer than the filter
time.

We ran eight mismatch samples at two points, with the earlier whole 10/4 mirrors. At tt, por.fall_v spanned 1.19 to 1.23 V
(sigma 14 mV). At ss_cold, the slow-fall trip of ref_ok spanned 1.285 to 1.306 V (sigma 8 mV),
and ref_line.dev_pct reached at most 1.46 %. The crossings (ss at 125 C, ff at -40 C) have not
been run.

`ref_loop` opens the loop for AC only, with a 1 F capacitor at `nbias`. It takes the return
ratio from the `pbias` driving-point impedance with and without the break, since the mirror gate
itself is inside the subcircuit. As a cross-check, we broke a scratch copy of the netlist at the
mirror gate with 1 GH and 1 F. That version gave the same peak within 0.003 dB. The peak is the
DC value, and the gain falls with frequency.

## Problems met

**MOS capacitors wired with the gate on vss.** At first the release delay was only 4 us. The
nfet capacitors had been written with the node on the drain and the gate on vss, so only
junction capacitance remained. The gate now takes the node and the other terminals go to vss.

**Narrow pfet copy of pbias.** The 0.42/9 and 1/4 copies gave two to three times their nominal
current, and the error varied over corners. We moved to a 2/20 copy, which gives 34, 30 and
41 nA at tt, ss_cold and ff_hot.

**Delay charged during start-up.** The start-up kick pulls `pbias` low, so the release
capacitor charged in about 2 us. The capacitor is now held clear while the start-up node is high.

**Zero-TC diode at a current that is not constant.** At the fixed-current zero-TC density,
`vref` rose by 5 % from 27 to 125 C, because the loop current grows with temperature. A sweep of
diode size against series resistance gave a 1/6 diode with 380 um of res_high_po_0p69. This
lowers `vref` to 0.80 V, and the divider ratio has to follow.

**Start-up that never ended at ff_hot.** Once `vref` fell to 0.80 V, the vref-gated pull-up saw
a gate-source voltage of 1.18 V against a threshold of 0.84 V at ff_hot and stayed on, so the
kick kept injecting. We lengthened the pull-up to 20 um and widened the nfet that turns it off.

**Start-up held off by leakage into vref.** In the macro, the reference settled 27.0 us after the
rail reached 1.40 V on the 1 ms ramp at ff and -40 C (limit 20 us). While the loop is off, the
consumers of `vref` leak about 0.1 nA into it, which only the subthreshold current of xmd sinks at
-40 C. So `vref` floated to 0.39 V, and the vref-gated pull-up raised the start node only to 0.66 to
0.81 V. The kick then injected from `pbias` into `nbias`, so its drive was the start node less
`nbias`, and it tied `pbias` to `nbias`. The loop stayed at a few nA until the rail reached 1.42 V.
The kick now pulls `pbias` to vss. At ff and -40 C the loop then runs from a 1.24 V rail, and with
an extra 1, 5 and 20 nA forced into `vref` from 1.30, 1.36 and 1.42 V (probe runs of the macro
with bm_ref from its schematic, outside CI). In the extracted macro `vref` is within 2 % from a
1.29 V rail there (`ref_start`). We first tried a sink on the diode node, gated by the start node. It held
`vref` down, so the pull-up never let go, and the start-up latched on at a 1.98 V rail. The lumped
loads of the earlier `ref_start` deck leaked nothing into `vref`, which is why it had passed.

**ref_ok tripped too late.** Sensing against half the loop current put the trip at 1.09 V at
tt, where `vref` was already 12 % low. The headroom canary and the 0.8 I0 replica now trip when
`vref` is 2 to 3 % low.

**Mirror units at half current.** Splitting each pfet mirror into two 10/4 units halves the
current a unit and lowers the Vsg of the canary diode, so `ref_ok` tripped about 40 mV lower on
a slow fall, and the single 2/20 delay copy would have carried half its current. xcrx grew from
500 to 700 um, which put the trip back within 5 mV, and the delay copy became two 2/20 units.

**Filter discharge at low rails.** At a 0.85 V rail the filter node fell linearly, limited by a
0.42/0.5 nfet_01v8 switch. The switch is now a 1/0.5 lvt device and the resistor is 600 kohm.

**POR limiter.** A series nfet on the tap side, meant to cap its current, left the comparing
device with no drain voltage and moved the trip to 1.44 V. It was removed. The tap side draws at
most 0.3 uA at 1.8 V without it.

**POR device without an operating point.** nfet_01v8 at 0.42/20 fails to converge at ss_cold,
even alone. The POR uses 0.5/20.

**POR mirror mismatch.** With a 1/2 lvt mirror, eight samples at tt spread fall_v from 1.05 to
1.29 V. A 6/12 mirror brings the sigma down to 14 mV.

## Open items

- The `vref` value changed the interface (0.80 V instead of the planned 0.89 V). bm_div now has
  a tap ratio of 0.5333 at code 8, and the comparator benches' stand-in is 0.80 V.
- On the 1 ms ramp at ff_hot, `ref_ok` rises 30 us before `vref` is within 2 % of its final
  value. The trip (1.11 V) plus 25 us of delay comes before the rail reaches the 1.20 V where
  `vref` is within 2 %. At tt it rises 16 us after, and at ss_cold 22 us after.
- At a 0.85 V rail and ss_cold, `ref_ok` takes 5.7 us to fall, because the logic is slow that
  close to its thresholds.
- The crossings and the 16-sample POR run of the review have not been run.
