# Crossed corners

The sign-off corners pair the slow process with the cold end and the fast process with the hot
end. Some mechanisms are worst with the other pairing (leakage with a slow device, headroom with
a fast cold one), so `make crossings` runs each block's shortest benches at ss with 125 C and at
ff with -40 C, at the corner's own rail (1.62 V and 1.98 V). It also runs the POR over 16
mismatch samples there. The target runs `signoff sim` with `--at temp=...`, and the rows it
prints are judged against the same limits as at the sign-off corners.

The run below is `make crossings` of 2026-12-27 on the sources of commit f68f21f, run folders
`build/crossings/*`. Every block is simulated from its extracted layout. The reference benches
other than `ref_start` hold extracted bm_ref alone with lumped loads, and `ref_start` holds the
flat extraction of the whole macro, so that every consumer of `vref` is on it while the
reference starts. `dac_sweep` and `comp_block` feed bm_comp and bm_dac from a stand-in bias in
place of bm_ref (`doc/notes_comp_dac.md`). The target took 24 minutes on 8 cores and 47 CPU
minutes.

## Rows

| Row | ss, 125 C | ff, -40 C | Limit |
|---|---|---|---|
| ref_line_regulation (extracted bm_ref) | 1.207 % | 1.414 % | at most 2 % |
| ref_settle_fast_ramp (extracted macro) | 3.01 us | 2.53 us | at most 20 us |
| ref_settle_slow_ramp (extracted macro) | 0 us | 0 us | at most 20 us |
| ref_loop_stability (extracted bm_ref) | -6.09 dB | -6.20 dB | at most -1 dB |
| por_falling_threshold (extracted bm_por) | 1.2233 V | 1.1972 V | 1.05 to 1.35 V |
| por_falling_threshold, 16 samples (extracted bm_por) | 1.1856 to 1.2351 V | 1.1682 to 1.2068 V | 1.05 to 1.35 V |
| vi_loop_stability_comp (extracted bm_ref, bm_comp, bm_dac) | 72.3 deg | 64.8 deg | at least 45 deg |
| vi_loop_stability_dac (extracted bm_ref, bm_comp, bm_dac) | 70.4 deg | 63.6 deg | at least 45 deg |

Every row is met at both crossings.

## Block figures

| Figure | ss, 125 C | ff, -40 C |
|---|---|---|
| vref at a 1.8 V rail (V) | 0.8152 | 0.7959 |
| vref at 1.40 V (V) | 0.8053 | 0.7846 |
| ref_ok delay after vref settles, 10 us ramp (us) | 31.8 | 23.6 |
| ref_ok delay after vref settles, 1 ms ramp (us) | -27.8 | +30.0 |
| POR rise (V) | 1.2731 | 1.2367 |
| POR rise, 16 samples (V) | 1.2374 to 1.2843 | 1.2102 to 1.2447 |
| divider steps (%) | 1.4357 to 1.4416 | 1.4429 to 1.4441 |
| divider span at codes 0 and 15 (%) | -11.52, +10.06 | -11.55, +10.10 |
| divider ratio error at 1.40 V against the corner rail (ppm) | 34.0 | 0.46 |
| reset output threshold (fraction of the rail) | 0.503 | 0.476 |
| comparator raw offset at code 16, nominal (mV) | -1.35 | -2.35 |
| comparator pair Vds at 1.40 V (mV) | 572 | 528 |
| comparator hysteresis at the input, static (mV) | 15.0 | 18.1 |
| comparator delay, rise and fall (us) | 0.35, 0.35 | 0.33, 0.33 |
| comparator current (uA) | 3.58 | 3.64 |
| DAC LSB (mV) | 1.56 | 2.02 |
| DAC span at codes 0 and 31 (mV) | -25.1, +23.3 | -32.9, +29.8 |
| DAC largest step error (LSB) | 0.08 | 0.15 |
| DAC shift while `cal_en` is high (LSB) | -0.50 | -0.48 |

Against the run of commit fe5cb4e, the reference now starts in the macro, with a kick that pulls
`pbias` to vss (`doc/notes_ref_por.md`). The fast settling is 3.01 and 2.53 us against 4.25 and
3.68 us for bm_ref alone with lumped loads and the earlier kick, and `ref_ok` follows 3 us sooner
on the 10 us ramp. The POR and the divider are now drawn. The POR falls 10 mV lower at ss and
125 C and 8 mV lower at ff and -40 C than its schematic did, and the divider's steps are up to 0.01
percentage points smaller. The comparator and DAC figures are those of that run.

## Findings

On the 1 ms ramp at ss and 125 C, `ref_ok` rises 28 us before vref is within 2 % of its final
value. The same happens at ff_hot, the sign-off corner (29 us in a `ref_start` run of the same
sources). Both happen while the rail is still below 1.40 V. `rst_n` also needs `cmp`, which stays
low until the tap passes vref near 1.5 V, and by then vref has settled. The sequencer's wait
likewise needs `cmp` high. An earlier run of the whole circuit on the 1 ms ramp at ff_hot
(`sim_slow`, schematic) released reset 32.8 to 35.6 us after the rail passed the rising trip,
with `rst_n` at most 0.67 mV before that, so we left `ref_ok` as it is.

The DAC's LSB at ff and -40 C is 2.02 mV, just over the 2 mV of row `dac_lsb`. That row is
judged at tt alone (1.70 mV in the CI run the README names), where the search's half step must
fit the offset budget; here the bench runs from a stand-in bias, and the calibrated offset at
ff_hot (row `offset_after_cal`, 20 samples) stays inside +-2 mV. It is listed here as a finding
of this run and stands in `signoff/pending` as `dac_lsb_crossed`.

Nothing was run at the crossings over mismatch except the POR. The whole macro runs there only
in `ref_start`, with the sequencer's pins held at their reset levels, and the whole circuit with
the sequencer was not run there.
