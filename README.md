# blurail-monitor

blurail-monitor is a supply supervisor hard block for the SKY130 1.8 V core rail. It holds an
active-low reset (`rst_n`) at power-up and whenever the rail browns out below a falling trip of
1.50 V, and it runs from the rail it watches. A MOS-only beta-multiplier reference, a trimmed
res_high_po divider and a two-stage comparator make the decision. A coarse power-on reset covers
the rails where the reference has no headroom. At every power-up a small SystemVerilog sequencer
cancels the comparator's offset with a 5-bit current DAC before it releases reset.

```
 vdd ──┬──────────┬────────────┬───────────────────┐
       │          │            │                   │
    bm_div     bm_ref       bm_por             bm_seq (RTL, 1 MHz clk)
    trim[3:0]  vref nbias   por_ok ──────────► reset of bm_seq
       │ tap      │   ref_ok ────────────────► restart of bm_seq
       ▼          ▼                                │ cal_en, dac[4:0], cal_done
    bm_calsw ◄── vref                              ▼
    inp, inn ──────────► bm_comp ── cmp ──►     bm_dac ──► trim_l, trim_r of bm_comp
                         hysteresis on with cal_done
    por_ok, ref_ok, cmp, cal_done ──► bm_out ──► rst_n
```

## Results

Every row of the configurations in `signoff/`, at the three sign-off corners. The "From"
column says, for each row's bench, which cells came from their Magic extraction (with wiring
capacitance) and which from the hand-written schematics, as read from the cells that the run
simulated. In the models configuration, `signoff/blurail_monitor.toml`, every bench that holds
the whole circuit simulates the flat extraction of the drawn macro ("extracted top level"), the
seven blocks and the wiring between them together, and a bench that holds blocks alone gets
their own extractions. In the configuration of each drawn block, the bench includes the other
blocks' schematics from `ip/` itself, so "extracted" there means that block alone, and
`signoff/blurail_monitor_top.toml` runs its row on the extracted macro. "Icarus" marks the logic
benches, and the flow rows come from OpenROAD. The `model` rows compare the real-number model
with the whole circuit, or estimate the yield from it, and the DAC rows after them are
transistor figures from the DAC's code triangles. The rows after `flow_route_violations` are the
project's own, in `signoff/blurail_monitor.toml`, and stand for the findings of the design review
(`doc/design_review.rst`), the DAC's span and step, and the reference's start-up at -40 C. The
two `_cold` rows run at -40 C, so their tt and ff_hot columns are the typical and fast process
at that temperature (ss_cold is at -40 C already).

<!-- results: typed out by doc/make_results.py -->
Figures from the CI run of 2026-12-27 (commit a859647, signoff 1.6c). A blank cell was not measured there.

Configuration `signoff/blurail_monitor.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| ref_line_regulation | ref_line.dev_pct | at most 2 % | 1.304 | 1.38 | 1.252 | extracted |
| ref_settle_fast_ramp | ref_start.settle_fast_us | at most 20 us | 2.718 | 2.657 | 2.493 | extracted top level |
| ref_settle_slow_ramp | ref_start.settle_slow_us | at most 20 us | 0 | 0 | 0 | extracted top level |
| ref_loop_stability | ref_loop.gain_peak_db | at most -1 dB | -6.029 | -6.148 | -5.941 | extracted |
| ref_drift | ref_tc.drift_ppm | at most 150 ppm/C (stretch) | 35.03 | 23.87 | 68.55 | extracted |
| por_falling_threshold | por.fall_v | 1.05 to 1.35 V | 1.21 | 1.247 | 1.166 | extracted |
| offset_after_cal | cal.offset_mv | -2 to 2 mV | -0.5921 to 1.173 (20 samples) | -0.9321 to 1.662 (20 samples) | -0.6258 to 0.924 (20 samples) | extracted |
| offset_before_cal | cal.offset_raw_mv | printed mV (stretch) | -4.32 to 3.355 (20 samples) | -3.977 to 5.196 (20 samples) | -3.35 to 3.1 (20 samples) | extracted |
| trip_falling | trip.fall_v | 1.45 to 1.55 V | 1.497 | 1.498 | 1.528 | extracted top level |
| hysteresis | trip.hyst_mv | 20 to 50 mV | 32.97 | 36.74 | 30.7 | extracted top level |
| reset_hold_on_ramp | ramp_hold.rst_max_v | at most 0.2 V |  | 1.247e-05 to 3.704e-05 (16 samples) |  | extracted top level |
| brownout_assert_delay | sim.assert_us | at most 10 us | 1.144 | 1.311 | 0.814 | extracted top level |
| brownout_hold | sim.hold_max_v | at most 0.2 V | 0.0002809 | 0.0001916 | 0.0004249 | extracted top level |
| function_typical | sim.release_fast_us | at most 100 us | 77.61 |  |  | extracted top level |
| function_corners | sim.release_fast_us | at most 100 us | 77.61 | 79.61 | 72.6 | extracted top level |
| quiescent_current | iq.idd_ua | at most 20 uA | 9.118 |  |  | extracted top level |
| model_agreement | model.trip_err_mv | at most 10 mV | 0.44 |  |  | model against the whole circuit (extracted top level and blocks) |
| trip_yield | model.yield_pct | at least 99.9 % (stretch) | 100 |  |  | model, fitted on extracted top level and blocks |
| logic_bench | logic.failures | at most 0 | 0 |  |  | Icarus |
| logic_reset_unknowns | logic.reset_unknowns | at most 0 | 0 |  |  | Icarus |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 3.124 |  |  | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1586 |  |  | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty |
| flow_route_violations | flow.route_violations | at most 0 | 0 |  |  | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty |
| slow_ramp_release | slow_ramp.release_margin_mv | at least -5 mV | -2.506 | -2.669 |  | extracted top level |
| slow_ramp_single_release | slow_ramp.released_min_share | at least 0.9 share of the rail | 0.9998 | 0.9998 |  | extracted top level |
| range_step_no_reset | events.step_rst_min_v | at least 1.4 V | 1.62 | 1.62 | 1.62 | extracted top level |
| dip_release_hold | events.dip_rst_max_v | at most 0.2 V | 3.853e-05 | 0.0001839 | 3.695e-05 | extracted top level |
| dip_return_in_band | trip.band_return_share | 0.2 to 0.8 share of the hysteresis | 0.356 | 0.349 | 0.331 | extracted top level |
| trim_code_held | trip.code_diff | 0 to 0 codes | 0 | 0 | 0 | extracted top level |
| no_search_on_starved_ref | pause.cal_rail_min_v | at least 1.45 V | 1.795 | 1.796 | 1.795 | extracted top level |
| pause_release | pause.release_us | at most 100 us | 43.6 | 44.6 | 44.6 | extracted top level |
| step_vref_margin | sim.vref_margin_mv | at least 0 mV |  |  | 45.63 to 81.58 (8 samples) | extracted top level |
| starved_pause_mismatch | pause.cal_rail_min_v | at least 1.45 V |  | 1.796 to 1.796 (8 samples) |  | extracted top level |
| dip_search_hit | search_dip.cal_en_at_dip_v | at least 1.0 V | 1.8 | 1.8 | 1.8 | extracted top level |
| dip_search_restart | search_dip.recal_start_us | at least 0 us | 43.1 | 46.1 | 38.1 | extracted top level |
| dip_search_release | search_dip.release_us | at most 100 us | 79.23 | 82.28 | 74.23 | extracted top level |
| ramp_1v62_release | ramp_hold.release_us | at most 100 us |  | 62.71 to 66.71 (16 samples) |  | extracted top level |
| brownout_recovery_hold | recover.bo_rst_max_v | at most 0.2 V | 1.355e-05 | 6.847e-06 | 1.653e-05 | extracted top level |
| brownout_recovery_release | recover.bo_release_us | at most 10 us | 0.2516 | 0.3046 | 0.2537 | extracted top level |
| brownout_no_recalibration | recover.bo_cal_en_max_v | at most 0.2 V | 0.0002993 | 0.0002899 | 0.0003717 | extracted top level |
| dip_recovery_hold | recover.dip_rst_max_v | at most 0.2 V | 0.0001304 | 2.845e-05 | 0.0001577 | extracted top level |
| dip_recalibrates | recover.dip_cal_en_max_v | at least 1.0 V | 1.903 | 1.864 | 1.893 | extracted top level |
| dip_recovery_release | recover.dip_release_us | at most 100 us | 78.79 | 82.79 | 74.79 | extracted top level |
| trim_span_high | trim.span_high_pct | at least 10 % | 10.64 | 10.69 | 10.6 | extracted top level |
| trim_span_low | trim.span_low_pct | at most -10 % | -12.14 | -12.28 | -12.06 | extracted top level |
| model_rise_agreement | model.rise_err_mv | at most 10 mV | 0.65 |  |  | model against the whole circuit (extracted top level and blocks) |
| model_code0_agreement | model.fall_code0_err_mv | at most 10 mV | 1.32 |  |  | model against the whole circuit (extracted top level and blocks) |
| model_code15_agreement | model.fall_code15_err_mv | at most 10 mV | 0.91 |  |  | model against the whole circuit (extracted top level and blocks) |
| model_release_agreement | model.release_err_us | at most 10 us | 1.11 |  |  | model against the whole circuit (extracted top level and blocks) |
| dac_span_high | dac_codes.dac_span_high_mv | at least 20 mV | 25.39 |  |  | extracted |
| dac_span_low | dac_codes.dac_span_low_mv | at least 20 mV | 27.64 |  |  | extracted |
| dac_lsb | dac_codes.lsb_mv | at most 2 mV | 1.711 |  |  | extracted |
| hyst_mismatch | cal.hyst_rail_mv | 20 to 50 mV | 28.49 to 37.3 (20 samples) | 30.85 to 42.93 (20 samples) | 26.93 to 33.21 (20 samples) | extracted |
| slow_fall_hold | fall.rst_max_v | at most 0.2 V |  | 0.0002138 to 0.0002646 (2 values) |  | extracted top level |
| starve_margin | pause.starve_margin_mv | at least 5 mV | 9.126 | 10.15 | 20.09 | extracted top level |
| starve_margin_mismatch | pause.starve_margin_mv | at least 5 mV |  | 8.45 to 21.47 (8 samples) |  | extracted top level |
| reramp_least_hysteresis | ramp_hold.reramp_hyst_margin_mv | at least 0 mV |  | 15.29 to 27.67 (16 samples) |  | extracted top level |
| vi_loop_stability_comp | vi_loop.pm_comp_deg | at least 45 deg | 68.72 | 75.88 | 60.48 | extracted |
| vi_loop_stability_dac | vi_loop.pm_dac_deg | at least 45 deg | 66.92 | 74.22 | 58.48 | extracted |
| ref_settle_fast_ramp_cold | ref_start.settle_fast_us | at most 20 us | 2.586 |  | 2.531 | extracted top level |
| ref_settle_slow_ramp_cold | ref_start.settle_slow_us | at most 20 us | 0 |  | 0 | extracted top level |

Configuration `signoff/blurail_monitor_top.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| function_corners | sim.release_fast_us | at most 100 us | 77.61 | 79.61 | 72.6 | extracted top level |

Configuration `signoff/bm_calsw.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| offset_after_cal | cal.offset_mv | -2 to 2 mV | -0.4555 to 0.9018 (20 samples) | -0.6436 to 1.201 (20 samples) | -0.4124 to 0.963 (20 samples) | extracted |

Configuration `signoff/bm_comp.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| hysteresis | trip.hyst_mv | 20 to 50 mV | 32.52 | 36.24 | 30.44 | extracted |

Configuration `signoff/bm_dac.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| offset_after_cal | cal.offset_mv | -2 to 2 mV | -0.3518 to 1.087 (20 samples) | -1.25 to 1.528 (20 samples) | -0.6408 to 1.049 (20 samples) | extracted |

Configuration `signoff/bm_div.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| trip_falling | trip.fall_v | 1.45 to 1.55 V | 1.498 | 1.499 | 1.529 | extracted |

Configuration `signoff/bm_out.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| brownout_assert_delay | sim.assert_us | at most 10 us | 0.6297 | 0.6825 | 0.4557 | extracted |

Configuration `signoff/bm_por.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| por_falling_threshold | por.fall_v | 1.05 to 1.35 V | 1.21 | 1.247 | 1.166 | extracted |

Configuration `signoff/bm_ref.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| ref_line_regulation | ref_line.dev_pct | at most 2 % | 1.304 | 1.38 | 1.252 | extracted |

<!-- end of results -->

## Model, flow and datasheet

A real-number model of the analog part (`model/blurail_monitor.sv`) is fitted at tt by the
`model` bench from block runs of the extracted core, agrees with the whole circuit on the falling
trip, and estimates the trip yield over 2000 parts that are each trimmed at 27 C and held from
-40 to 125 C (`doc/notes_model.md`). The sequencer goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd by `flow/run.py`, timed with a 5 % derate at ss 1.28 V with the worst wiring RC
and at ff 1.95 V with the best (`doc/notes_flow.md`). The self-checking Icarus benches drive it from a behavioural comparator
and from the model. The datasheet is `doc/datasheet.md`, written by `doc/make_datasheet.py`.

## Layout

The IP is one analog macro, `blurail_monitor`, 461 um by 380 um. Each of its seven blocks is
drawn by a short Magic script in `layout/`, which places the kit's device generators and draws
its own wires, and `layout/blurail_monitor.tcl` places the seven blocks and draws the nets between
them. `make layout` builds them all into `build/layout`. The notes on each drawing are in
`doc/layout_*.md`, the macro's in `doc/layout_blurail_monitor.md`. The macro's area includes an
empty reserve of 43,078 um2 above bm_comp for the second comparator channel of a planned
early-warning mode.

![blurail_monitor](doc/layout_blurail_monitor.png)

<!-- areas: typed out by doc/make_results.py -->
Areas and extracted wiring from the CI run of 2026-12-27 (commit a859647, signoff 1.6c).

| Cell | Area (um2) | Wiring (fF) |
|---|---:|---:|
| bm_ref | 24,982 | 868 |
| bm_div | 9,569 | 308 |
| bm_calsw | 613 | 57 |
| bm_comp | 19,938 | 976 |
| bm_dac | 23,407 | 1,486 |
| bm_por | 13,281 | 339 |
| bm_out | 220 | 25 |
| blurail_monitor | 175,180 | 4,458 |

<!-- end of areas -->

| bm_ref | bm_div | bm_calsw | bm_comp |
|---|---|---|---|
| ![bm_ref](doc/layout_bm_ref.png) | ![bm_div](doc/layout_bm_div.png) | ![bm_calsw](doc/layout_bm_calsw.png) | ![bm_comp](doc/layout_bm_comp.png) |

| bm_dac | bm_por | bm_out |
|---|---|---|
| ![bm_dac](doc/layout_bm_dac.png) | ![bm_por](doc/layout_bm_por.png) | ![bm_out](doc/layout_bm_out.png) |

## Using the macro

The macro comes as the GDS and the LEF abstract that `make layout` writes
(`build/layout/blurail_monitor.gds` and `build/layout/blurail_monitor.lef`), the SPICE
subcircuit `ip/blurail_monitor.spice` with the blocks in `ip/`, and a Verilog stub of its ports,
`ip/blurail_monitor.v`, for the digital flow. The sequencer is a separate block. It is placed
either as RTL (`rtl/bm_seq.sv`, synthesised with the rest of the logic) or as its routed block
from `make flow` (`build/flow/results/sky130hd/bm_seq/base/6_final.gds`, with its netlist
`6_final.v`), and is joined to the macro at the pins below.

| Pin | Direction | Edge, layer | Joins |
|---|---|---|---|
| vdd | supply | left, metal3 | the 1.8 V rail that is watched; the sequencer runs from the same rail |
| vss | ground | left, metal3 | ground; the macro's p-taps tie the substrate to it along its bottom and left edges |
| trim3 to trim0 | input | bottom, metal2 | static divider code, tied to vdd or vss (the code that the trim search picks at 27 C) |
| rst_n | output | bottom, metal4 | the chip's active-low reset |
| por_ok, ref_ok, cmp | output | bottom, metal4 | the sequencer's inputs of the same names |
| cal_en, dac4 to dac0, cal_done | input | bottom, metal4 | the sequencer's outputs of the same names |

The sequencer's pins sit together on the bottom edge at x = 300.6 to 335.0 um, right of
bm_ref, so that the sequencer is best placed below the macro's right half. Its clock is the
chip's 1 MHz clock, and it must run from the same vdd as the macro, because it holds its state
down to the POR's fall. The pins are logic levels of that rail and need no shielding of their
own. The nodes that do (vref, nbias, tap, and the inp/inn and trim_l/trim_r pairs) are inside the
macro, shielded there, and carry labels for probing. The LEF obstructs every layer up to metal4
over the macro and leaves metal5 free. Chip wiring on metal5 should still keep switching nets
off the comparator band (x = 5 to 444 um, y = 99 to 232 um), where the pairs run on metal3 and
metal4.

## Getting started

The sign-off tool `signoff` (1.6 or later) is needed, and only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every miss listed in
`signoff/pending`, which CI prints. ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD with ORFS under `$FLOW_HOME`, Yosys, the sky130A kit under
`$PDK_ROOT` and Python 3 are needed as well. `signoff` judges every figure against the locked
limits in `signoff/*.limits.toml`.

Run the whole circuit at one corner (power-up, the step to 1.40 V, the fall, the 1 ms ramp):

    make sim CORNER=tt

Run the tests of the measurement code and the logic build (pytest is installed from
`requirements.txt` if it is missing):

    make test

Run the whole sign-off, drawing the layouts first:

    make signoff

CI (`.ci/run`) installs what it needs, runs `make test` and `make signoff`, and prints
`signoff/pending`.

## CI time

The CI run named above (`.ci/run` on a fresh clone with an empty HOME, commit a859647) took
55 minutes on 8 cores (55.4 from the first to the last line of `.ci/run`), and the shell's
`times` reported 421 CPU minutes of user time for `make test` and `make signoff` together. That
is over the 50 minutes we aim for with the drawn macro. Every one of the nine configurations
ended in SIGNOFF PASS. Since commit 6bc8c22, `ref_start` simulates the whole extracted macro
rather than bm_ref alone, and it runs at two more corners for the rows at -40 C.

| Run on this machine | Configurations | Time | CPU (user) | Note |
|---|---|---|---|---|
| commit c6c66a8 | 4 | 37 min | 269 min | three blocks drawn |
| commit 8dd26d8 | 4 | 35.0 min | 267 min | calibration clock only from the release, DAC rows from the code triangles |
| commit a20aca1 | 9 | 51.2 min | not printed | macro drawn, every configuration 8 runs wide; the macro's `sim` runs passed the 30-minute time-out at the lower priority |
| commit 6bc8c22 | 9 | 51.8 min | 384 min | the run counts of the Makefile below |
| commit a859647 | 9 | 55.4 min | 421 min | `ref_start` on the macro, start-up rows at -40 C |

Two measurements set the present schedule. First, the machine loses throughput when it runs
many more simulations than it has cores. Copies of one `cal` run (tt, sample 1, 37 s alone)
took 41.5 s of CPU each when 8 ran at once, and 62.3 s each when 24 did; the 24 took 193 s in
all, 8.0 s a run, against 6.0 s a run for the 8. Second, a long run at the lower priority can
pass signoff's 30-minute time-out, as bm_comp's `trip` runs once did and the macro's `sim` runs
did in the run of commit a20aca1. So the models configuration runs 7 simulations at once, bm_comp,
bm_div, bm_out and the macro run theirs one at a time at normal priority, and bm_calsw and
bm_dac run 4 at a time at the lower priority (the Makefile's `signoff` target). In the run of
commit a859647 the models configuration still finished last, its planted faults taking 471 s
at the end.

The calibration benches hold the sequencer's clock until half a period before its release,
since edges during its reset only cost time steps (`bench/cal.sp`), and the DAC's rows take their
figures from the DAC's code triangles alone (bench `dac_codes`), so that its planted fault no
longer reruns the whole model bench.

The table below gives, for each bench, the number of run folders and their summed wall-clock
seconds, read from the file times of each run's deck and log. A command bench such as `trip`
makes two simulator runs in one folder, and `model` about sixty. Since more runs than cores
were going at once, and bm_calsw's and bm_dac's at the lower priority, each run's wall time is
longer than its CPU time, and the sum is larger than the CPU minutes above.

<!-- bench time: typed out by doc/make_results.py -->
Run folders of the CI run of 2026-12-27 (commit a859647, signoff 1.6c); 55 minutes from the start of the signoff runs to the last report, verdicts SIGNOFF PASS for `blurail_monitor`, SIGNOFF PASS for `blurail_monitor_top`, SIGNOFF PASS for `bm_calsw`, SIGNOFF PASS for `bm_comp`, SIGNOFF PASS for `bm_dac`, SIGNOFF PASS for `bm_div`, SIGNOFF PASS for `bm_out`, SIGNOFF PASS for `bm_por`, SIGNOFF PASS for `bm_ref`.

| Configuration: bench | Runs | Seconds |
|---|---|---|
| bm_dac: cal | 60 | 12870 |
| bm_calsw: cal | 60 | 12354 |
| blurail_monitor: cal | 60 | 4900 |
| blurail_monitor: ramp_hold | 16 | 3398 |
| blurail_monitor: pause | 11 | 2695 |
| blurail_monitor: sim | 11 | 1752 |
| bm_comp: trip | 3 | 1659 |
| bm_div: trip | 3 | 1496 |
| blurail_monitor_top: sim | 3 | 1433 |
| blurail_monitor: slow_ramp | 2 | 1330 |
| blurail_monitor: trip | 3 | 1197 |
| blurail_monitor: recover | 3 | 815 |
| bm_out: sim | 3 | 812 |
| blurail_monitor: model | 1 | 702 |
| blurail_monitor: events | 3 | 601 |
| bm_por: por | 3 | 530 |
| blurail_monitor: search_dip | 3 | 514 |
| blurail_monitor: trim | 3 | 450 |
| bm_ref: ref_line | 3 | 355 |
| blurail_monitor: fall | 2 | 282 |
| blurail_monitor: ref_start | 5 | 232 |
| blurail_monitor: iq | 1 | 164 |
| blurail_monitor: flow | 1 | 140 |
| blurail_monitor: dac_codes | 1 | 43 |
| blurail_monitor: por | 3 | 17 |
| blurail_monitor: logic | 1 | 15 |
| blurail_monitor: ref_line | 3 | 8 |
| blurail_monitor: vi_loop | 3 | 7 |
| blurail_monitor: ref_tc | 3 | 7 |
| blurail_monitor: ref_loop | 3 | 2 |
| total | 280 | 50781 |

<!-- end of bench time -->

## Make targets

| Target | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40` | Whole circuit on the 10 us ramp, the 100 ns step to 1.40 V and the fall to 0.9 V, then the 1 ms ramp; prints reset timing and trip points. Both runs simulate the extracted macro, as signoff's closing line says |
| `make mc CORNER=ss TEMP=-40` | Fixed-seed mismatch set: offset before and after calibration (20 samples), then, on the 100 us ramp, the highest reset and the reset-valid floor `floor_v`, the rail above which reset stays below 0.2 V up to the rising trip (16 samples) |
| `make test` | pytest of the measurement code, after building the RTL for d_cosim |
| `make signoff` | `signoff run` on each configuration in `signoff/` |
| `make layout` | Builds `build/layout/CELL.gds` of the seven blocks from `layout/CELL.tcl` with Magic, then the macro `blurail_monitor.gds` and its LEF |
| `make lvs` | DRC and LVS of the seven blocks and the macro (`signoff run signoff/CELL.toml --only drc,lvs`, the macro's in `signoff/blurail_monitor_top.toml`) |
| `make pex` | Extraction of the seven blocks and the macro, and each one's row on its extracted layout |
| `make crossings` | The blocks' shortest benches at ss 125 C and ff -40 C, and the POR over 16 samples there (results in `doc/crossings.md`) |
| `make drift` | Trip after a change of temperature with the offset code held, 8 samples at ss and ff (results in `doc/notes_whole_circuit.md`) |
| `make model` | The `model` bench at tt: block runs, fitted parameters, agreement with the whole circuit and the 2000-part yield, each figure with its source |
| `make datasheet` | `doc/datasheet.md` and its plots from the run in `build/signoff` (made first with `make signoff` if missing), named from that run's record `build/signoff/run.txt` and signoff's reports |
| `make flow` | The sequencer through the stock ORFS flow into `build/flow`, printing slack and route violations |
| `make gate` | The Icarus bench on the routed netlist (`GATE_SDF=slow` or `fast` for delays), and the gate-level image for d_cosim |

`CORNER` is tt, ss or ff (the sign-off corners tt, ss_cold and ff_hot, with their rails), and
`TEMP` overrides the corner's temperature.

The block benches that CI does not run are in `bench/extra.toml`, with the drawn blocks taken
from their extraction as in CI, for example `signoff sim bench/extra.toml comp_block --corner ss_cold`. They are `comp_block`, `dac_sweep`,
`dac_steps`, `div_block`, `out_block`, `ref_ok`, `seq_demo`, the device survey `survey`, the
1 ms whole-circuit ramp `sim_slow`, the POR over mismatch `por_mc` and the temperature change
after calibration `cal_drift`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block and the top `blurail_monitor`, hand-written except `bm_dac`, which `ip/gen_bm_dac.py` types out, and the macro's Verilog stub `blurail_monitor.v` |
| `rtl/` | The sequencer `bm_seq.sv` |
| `model/` | The real-number model of the analog part and the fitting code |
| `flow/` | ORFS configuration, SDC and the flow script of the sequencer |
| `bench/` | ngspice decks, the d_cosim harness, the trim search, the model bench and the Icarus benches |
| `meas/` | Measurement code used by the command benches |
| `signoff/` | The sign-off configurations (the models configuration, one for each drawn block and one for the macro), the copy of the locked limits, and the pending list |
| `tests/` | pytest of the measurement code, with its inputs in `tests/cases/` |
| `layout/` | Magic scripts of the seven blocks and of the macro's top level, the drawing procedures that four of them share (`draw.tcl`), and the script that draws their pictures |
| `doc/` | The datasheet, design notes, the device survey, layout notes and the design review table |
