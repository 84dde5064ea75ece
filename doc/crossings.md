# Crossed corners

The sign-off corners pair the slow process with the cold end and the fast process with the hot
end. Some mechanisms are worst with the other pairing (leakage with a slow device, headroom with
a fast cold one), so `make crossings` runs each block's shortest benches at ss with 125 C and at
ff with -40 C, at the corner's own rail (1.62 V and 1.98 V). It also runs the POR over 16
mismatch samples there. The target runs `signoff sim` with `--at temp=...`, and the rows it
prints are judged against the same limits as at the sign-off corners.

The crossings were not run again after bm_ref, bm_comp and bm_dac were redrawn (merged in
commit 886559a), so the figures below are of the earlier layouts and schematics.

The run below is `make crossings` of 2026-12-25 on the sources of commit ead9864 (bm_ref and bm_comp
extracted in the models configuration's benches, the other blocks as schematics), run folders
`build/crossings/*`. It took 15 CPU minutes. After bm_dac got its 4/8 units and 3.1 Mohm
resistor, `dac_sweep` and `comp_block` were run again at both crossings on the sources of
commit 168358a (`signoff sim bench/extra.toml dac_sweep comp_block --corner ss_cold --at
temp=125`, and the same at ff_hot with -40 C, run folders `build/crossings/dac_*`). Those
figures are in the table, and the earlier ones are not quoted. Both benches are schematic and
use a stand-in bias for bm_ref (`doc/notes_comp_dac.md`).

## Rows

| Row | ss, 125 C | ff, -40 C | Limit |
|---|---|---|---|
| ref_line_regulation (extracted bm_ref) | 1.211 % | 1.440 % | at most 2 % |
| ref_settle_fast_ramp (extracted bm_ref) | 3.47 us | 3.01 us | at most 20 us |
| ref_settle_slow_ramp (extracted bm_ref) | 0 us | 0 us | at most 20 us |
| ref_loop_stability (extracted bm_ref) | -6.07 dB | -6.18 dB | at most -1 dB |
| por_falling_threshold (schematic) | 1.2339 V | 1.2052 V | 1.05 to 1.35 V |
| por_falling_threshold, 16 samples (schematic) | 1.2009 to 1.2472 V | 1.1807 to 1.2150 V | 1.05 to 1.35 V |
| vi_loop_stability_comp | 72.4 deg | 64.7 deg | at least 45 deg |
| vi_loop_stability_dac | 74.4 deg | 69.7 deg | at least 45 deg |

Every row is met at both crossings.

## Block figures

| Figure | ss, 125 C | ff, -40 C |
|---|---|---|
| vref at the corner rail (V) | 0.8139 | 0.7950 |
| vref at 1.40 V (V) | 0.8040 | 0.7836 |
| ref_ok delay after vref settles, 1 ms ramp (us) | -26.5 | +20.0 |
| POR rise (V) | 1.2705 | 1.2344 |
| POR rise, 16 samples (V) | 1.2383 to 1.2838 | 1.2116 to 1.2437 |
| divider steps (%) | 1.4447 to 1.4477 | 1.4508 to 1.4534 |
| divider span at codes 0 and 15 (%) | -11.58, +10.12 | -11.61, +10.17 |
| divider ratio error at 1.40 V against the corner rail (ppm) | 33.8 | 0.46 |
| reset output threshold (fraction of the rail) | 0.503 | 0.476 |
| comparator raw offset at code 16, nominal (mV) | -2.05 | -3.15 |
| comparator pair Vds at 1.40 V (mV) | 573 | 527 |
| comparator hysteresis at the input, static (mV) | 14.8 | 17.2 |
| comparator delay, rise and fall (us) | 0.21, 0.27 | 0.19, 0.25 |
| comparator current (uA) | 2.83 | 2.92 |
| DAC LSB (mV) | 1.58 | 1.99 |
| DAC span at codes 0 and 31 (mV) | -25.5, +23.6 | -32.5, +29.2 |
| DAC largest step error (LSB) | 0.08 | 0.17 |
| DAC shift while `cal_en` is high (LSB) | -0.49 | -0.49 |

## Findings

On the 1 ms ramp at ss and 125 C, `ref_ok` rises 26 us before vref is within 2 % of its final
value. The same happens at ff_hot (the sign-off corner), where it is 36 us. Both happen while
the rail is still below 1.40 V. `rst_n` also needs `cmp`, which stays low until the tap passes
vref near 1.5 V, and by then vref has settled. The sequencer's wait likewise needs `cmp` high.
The whole circuit on the 1 ms ramp at ff_hot (`sim_slow`, schematic) released reset 32.8 to
35.6 us after the rail passed the rising trip, with `rst_n` at most 0.67 mV before that, so we
left `ref_ok` as it is.

Nothing was run at the crossings over mismatch except the POR, and the whole circuit was not
run there.
