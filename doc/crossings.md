# Crossed corners

The sign-off corners pair the slow process with the cold end and the fast process with the hot
end. Some mechanisms are worst with the other pairing (leakage with a slow device, headroom with
a fast cold one), so `make crossings` runs each block's shortest benches at ss with 125 C and at
ff with -40 C, at the corner's own rail (1.62 V and 1.98 V). It also runs the POR over 16
mismatch samples there. The target runs `signoff sim` with `--at temp=...`, and the rows it
prints are judged against the same limits as at the sign-off corners.

The run below is `make crossings` of 2026-12-26 on the sources of commit fe5cb4e, run folders
`build/crossings/*`. bm_ref, bm_comp and bm_dac are simulated from their extracted layouts, as
redrawn for the review of the signed-off circuit, and the other blocks from their schematics.
The target took 22 minutes on 8 cores that other runs shared, and 32 CPU minutes. `dac_sweep`
and `comp_block` feed bm_comp and bm_dac from a stand-in bias in place of bm_ref
(`doc/notes_comp_dac.md`).

## Rows

| Row | ss, 125 C | ff, -40 C | Limit |
|---|---|---|---|
| ref_line_regulation (extracted bm_ref) | 1.206 % | 1.414 % | at most 2 % |
| ref_settle_fast_ramp (extracted bm_ref) | 4.25 us | 3.68 us | at most 20 us |
| ref_settle_slow_ramp (extracted bm_ref) | 0 us | 0 us | at most 20 us |
| ref_loop_stability (extracted bm_ref) | -6.09 dB | -6.20 dB | at most -1 dB |
| por_falling_threshold (schematic) | 1.2339 V | 1.2052 V | 1.05 to 1.35 V |
| por_falling_threshold, 16 samples (schematic) | 1.2009 to 1.2472 V | 1.1807 to 1.2150 V | 1.05 to 1.35 V |
| vi_loop_stability_comp (extracted bm_ref, bm_comp, bm_dac) | 72.3 deg | 64.8 deg | at least 45 deg |
| vi_loop_stability_dac (extracted bm_ref, bm_comp, bm_dac) | 70.4 deg | 63.6 deg | at least 45 deg |

Every row is met at both crossings.

## Block figures

| Figure | ss, 125 C | ff, -40 C |
|---|---|---|
| vref at a 1.8 V rail (V) | 0.8151 | 0.7958 |
| vref at 1.40 V (V) | 0.8053 | 0.7846 |
| ref_ok delay after vref settles, 10 us ramp (us) | 35.0 | 25.9 |
| ref_ok delay after vref settles, 1 ms ramp (us) | -25.8 | +25.7 |
| POR rise (V) | 1.2705 | 1.2344 |
| POR rise, 16 samples (V) | 1.2383 to 1.2838 | 1.2116 to 1.2437 |
| divider steps (%) | 1.4447 to 1.4477 | 1.4508 to 1.4534 |
| divider span at codes 0 and 15 (%) | -11.58, +10.12 | -11.61, +10.17 |
| divider ratio error at 1.40 V against the corner rail (ppm) | 33.8 | 0.46 |
| reset output threshold (fraction of the rail) | 0.503 | 0.476 |
| comparator raw offset at code 16, nominal (mV) | -1.35 | -2.35 |
| comparator pair Vds at 1.40 V (mV) | 572 | 528 |
| comparator hysteresis at the input, static (mV) | 14.8 | 18.0 |
| comparator delay, rise and fall (us) | 0.35, 0.35 | 0.32, 0.33 |
| comparator current (uA) | 3.58 | 3.64 |
| DAC LSB (mV) | 1.56 | 2.02 |
| DAC span at codes 0 and 31 (mV) | -25.1, +23.3 | -32.9, +29.8 |
| DAC largest step error (LSB) | 0.08 | 0.15 |
| DAC shift while `cal_en` is high (LSB) | -0.50 | -0.48 |

Against the run before the redraws (commit ead9864, with bm_dac's figures from commit
168358a), the POR and the divider, both schematics, gave the same figures. The reference's fast
settling at ss and 125 C is 4.25 us against 3.47 us, the comparator draws 3.6 uA against 2.9 uA
and is about 0.1 us slower, and the DAC loop's phase margin at ff and -40 C is 63.6 deg against
69.7 deg.

## Findings

On the 1 ms ramp at ss and 125 C, `ref_ok` rises 26 us before vref is within 2 % of its final
value. The same happens at ff_hot (the sign-off corner). Both happen while the rail is still
below 1.40 V. `rst_n` also needs `cmp`, which stays low until the tap passes vref near 1.5 V,
and by then vref has settled. The sequencer's wait likewise needs `cmp` high. An earlier run of
the whole circuit on the 1 ms ramp at ff_hot (`sim_slow`, schematic) released reset 32.8 to
35.6 us after the rail passed the rising trip, with `rst_n` at most 0.67 mV before that, so we
left `ref_ok` as it is.

The DAC's LSB at ff and -40 C is 2.02 mV, just over the 2 mV of row `dac_lsb`. That row is
judged at tt alone (1.70 mV in the CI run the README names), where the search's half step must
fit the offset budget; here the bench runs from a stand-in bias, and the calibrated offset at
ff_hot (row `offset_after_cal`, 20 samples) stays inside +-2 mV. It is listed here as a finding
of this run and stands in `signoff/pending` as `dac_lsb_crossed`.

Nothing was run at the crossings over mismatch except the POR, and the whole circuit was not
run there.
