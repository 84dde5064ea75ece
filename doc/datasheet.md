_This file is written by `doc/make_datasheet.py` from the runs named in it._

# blurail-monitor

blurail-monitor is a supply supervisor for the SKY130 1.8 V core rail. It holds the active-low reset `rst_n` at power-up and whenever the rail browns out below a falling trip of 1.50 V, and it runs from the very rail it watches. A MOS-only beta-multiplier reference, a trimmed res_high_po divider and a two-stage comparator with 20 to 50 mV of hysteresis make the decision. A coarse power-on reset holds reset on the low rails where the reference has no headroom. At every power-up a small sequencer cancels the comparator's offset with a 5-bit current DAC before it lets reset go.

The circuit is hand-written SPICE on the sky130A kit, and the sequencer is SystemVerilog for sky130_fd_sc_hd. All seven blocks and the macro's top level are drawn in Magic, and every whole-circuit figure comes from the flat extraction of the macro, its blocks and the wiring between them together.

Unless a table says otherwise, the figures come from the CI run of 2026-12-27 (commit a859647, signoff 1.6c).

Main figures, over the three sign-off corners unless a corner is named:

- Falling trip after trim and calibration: 1.497 to 1.528 V
- Hysteresis at the rail: 30.7 to 36.74 mV
- Comparator offset after calibration: -0.9321 to 1.662 mV
- Reset released after the rail reaches 1.62 V on a 10 us ramp: 72.6 to 79.61 us
- Reset asserted after a 100 ns step to 1.40 V: 0.814 to 1.311 us
- Quiescent current at 1.8 V, tt, 27 C, clock stopped: 9.118 uA

## Pins

| Pin | Direction | Levels | Function |
|---|---|---|---|
| vdd | supply | 0 to 1.98 V | Supervised rail, and the supply of every block |
| vss | ground | 0 V | Ground |
| clk | input | CMOS, vss to vdd | 1 MHz clock of the sequencer, needed from power-up until two clocks after each calibration |
| trim3, trim2, trim1, trim0 | input | static, tied to vdd or vss | Divider code (trim3 is the MSB). Code 8 is the middle, and each step moves the trip by +1.51 % at code 9 (model fit at tt, trim table) |
| rst_n | output | push-pull, vss to vdd | Reset, active low |

The analog macro (`ip/blurail_monitor.spice`) and the sequencer (`rtl/bm_seq.sv`) are separate blocks, joined at the macro's sequencer pins. Every one of them is a rail-level logic signal.

| Macro pin | Direction at the macro | Function |
|---|---|---|
| por_ok | output | Coarse power-on reset released; low holds the sequencer in reset |
| ref_ok | output | Reference settled; a fall restarts the sequencer |
| cmp | output | Comparator decision, high while the rail is above the trip |
| cal_en | input | Both comparator inputs on vref and the DAC shifted half an LSB, during the search |
| dac4 to dac0 | input | Offset DAC code (dac4 is the MSB), 16 at reset |
| cal_done | input | Calibration finished; enables hysteresis and the reset output |

The trim code is chosen once per part at 27 C, where it absorbs the reference's process spread, and is then held. The clock must run for two clocks after `rst_n` rises, which put the found code back on the DAC, and it can be stopped after that. The quiescent current is measured with the clock stopped, on the analog macro and the sequencer's d_cosim buffers. The sequencer's own leakage is not in it, since the RTL in d_cosim draws no current. A later power-on reset holds `rst_n` low until the clock runs again and a new calibration has finished. The testbenches drive `clk` through a kit buffer and 1 kohm with 2 ns edges, tie the trim pins through 1 kohm, and load `rst_n` with a sky130_fd_sc_hd__buf_2 input and 50 fF of wire.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Rail, supervised | 0 | | 1.98 | V |
| Rail, operating (never resets) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock | | 1 | | MHz |

The rows hold `rst_n` below 0.2 V from a 1.0 V rail on power-up and down to 0.9 V on a fall, and give no figure for lower rails.

The sign-off corners are the extremes of the operating range. Rows with mismatch run the kit's statistical models with fixed seeds.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 125 C | low |

## Operation

While the coarse POR holds `por_ok` low, the sequencer stays in reset with `cal_en` and `cal_done` low and the DAC at code 16. Once `por_ok` and `ref_ok` are high and the uncalibrated comparator has reported a good rail on 8 consecutive clocks, the sequencer raises `cal_en`, which ties both comparator inputs to the reference, and searches the DAC code MSB first with 6 clocks a bit. It then restores the inputs and raises `cal_done`, which also switches the hysteresis on, and `rst_n` follows. For the first two clocks after `cal_done` the DAC sits at code 31, so that a rail still inside the hysteresis band reads low and reset waits for the rising trip. `cal_done` holds until the next power-on reset, so a brown-out that stays above the POR threshold releases reset on the comparator alone and keeps the calibration. A dip below the POR threshold clears `cal_done`, and the next power-up calibrates again.

The diagram below is the `recover` bench at tt (extracted top level), from the CI run of 2026-12-27 (commit a859647, signoff 1.6c). The clock runs throughout, and every signal is plotted against its own rail level of 1.8 V.

![Power-up, brown-out and dip at tt](datasheet_timing.png)

On power-up the rail passes 1.62 V at 9.0 us. `por_ok` rises at 10.8 us and `ref_ok` at 38.7 us, after its own release delay. `cal_en` is high from 50.6 to 82.6 us while the search runs, and `cal_done` and `rst_n` rise at 86.6 us, 77.6 us after the rail passed 1.62 V.

The brown-out takes the rail down to 1.40 V for about 10 us. `rst_n` falls 1.10 us after the rail leaves 1.62 V and comes back 0.25 us after the rail returns past 1.62 V. The POR stays released, so `cal_done` holds, and no new search runs (`cal_en` peaks at 0.30 mV).

The dip takes the rail to 0.80 V. `rst_n` falls 0.73 us and `por_ok` 0.73 us after the rail leaves 1.62 V, and `cal_done` is cleared with `por_ok`. After the rail is back at 1.62 V (at 181.8 us), `por_ok` rises at 184.2 us, `ref_ok` at 213.4 us, a new search starts at 224.6 us, and `rst_n` is released at 260.6 us, 78.8 us after the rail's return.

![Brown-out at tt](datasheet_brownout.png)

Timing rows over the corners, from the CI run of 2026-12-27 (commit a859647, signoff 1.6c):

| Row | Condition | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| function_corners | power-up: reset released, calibration done, after the rail reaches 1.62 V on the 10 us ramp (transistors) | 72.6 | 77.61 | 79.61 | at most 100 | us |
| brownout_assert_delay | reset asserted after a 100 ns step of the rail from 1.8 to 1.40 V (transistors) | 0.814 | 1.144 | 1.311 | at most 10 | us |
| brownout_recovery_release | reset released after the rail returns to 1.8 V past 1.62 V, without a new search (transistors) | 0.2516 | 0.2516 | 0.3046 | at most 10 | us |
| dip_recovery_release | reset released after the rail is back at 1.62 V, following the dip to 0.8 V (transistors) | 74.79 | 78.79 | 82.79 | at most 100 | us |
| dip_search_release | reset released after the rail is back at 1.62 V, following a dip into the search (transistors) | 74.23 | 79.23 | 82.28 | at most 100 | us |
| pause_release | reset released after the rail reaches 1.62 V, following the 100 us pause at 1.35 V (transistors) | 43.6 | 43.6 | 44.6 | at most 100 | us |
| ramp_1v62_release | reset released within 100 us of a 100 us ramp reaching 1.60 V, rail held at 1.62 V (transistors) | 62.71 |  | 66.71 | at most 100 | us |
| ref_settle_fast_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 10 us from zero current (start-up) | 2.493 | 2.718 | 2.718 | at most 20 | us |
| ref_settle_slow_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 1 ms from zero current (start-up) | 0 | 0 | 0 | at most 20 | us |

## Electrical characteristics

Every row of the specification (the locked rows) and of the project, from the CI run of 2026-12-27 (commit a859647, signoff 1.6c). That run of `signoff/blurail_monitor.toml` ended SIGNOFF PASS. Min and Max run over every corner and mismatch sample a row names. Typ is the tt value, or the mean of the tt samples. A cell is left blank where the row gives one value only. From says which blocks the row's bench simulated from their Magic extraction (with wiring capacitance) and which from the schematic, or that the figure is the real-number model's or Icarus's. Status is signoff's verdict on the row, and a stretch row gates nothing.

### Specification

| Row | Condition | Limit | Min | Typ (tt) | Max | Unit | Measured at | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| ref_line_regulation | reference deviation from its 1.8 V value, rail 1.40 to 1.98 V (transistors) | at most 2 | 1.252 | 1.304 | 1.38 | % | tt, ss_cold, ff_hot | extracted | met |
| ref_settle_fast_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 10 us from zero current (start-up) | at most 20 | 2.493 | 2.718 | 2.718 | us | tt, ss_cold, ff_hot | extracted top level | met |
| ref_settle_slow_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 1 ms from zero current (start-up) | at most 20 | 0 | 0 | 0 | us | tt, ss_cold, ff_hot | extracted top level | met |
| ref_loop_stability | peak magnitude of the reference's positive-feedback loop gain, loop broken at its operating point (stability) | at most -1 | -6.148 | -6.029 | -5.941 | dB | tt, ss_cold, ff_hot | extracted | met |
| ref_drift | box-method reference drift from -40 to 125 C at the corner supply (schematic) | at most 150 (stretch) | 23.87 | 35.03 | 68.55 | ppm/C | tt, ss_cold, ff_hot | extracted | met (stretch) |
| por_falling_threshold | rail at which the coarse POR asserts on a slow fall (transistors) | 1.05 to 1.35 | 1.166 | 1.21 | 1.247 | V | tt, ss_cold, ff_hot | extracted | met |
| offset_after_cal | comparator offset (midpoint of the two input trips) after calibration, every mismatch sample (transistors) | -2 to 2 | -0.9321 | 0.1836 | 1.662 | mV | 20 samples at each of tt, ss_cold, ff_hot | extracted | met |
| offset_before_cal | comparator offset before calibration, printed beside the calibrated one (transistors) | printed (stretch) | -4.32 | -0.7461 | 5.196 | mV | 20 samples at each of tt, ss_cold, ff_hot | extracted | printed (stretch) |
| trip_falling | falling trip at the rail after divider trim (code picked per corner at 27 C, then held) and calibration (extracted core) | 1.45 to 1.55 | 1.497 | 1.497 | 1.528 | V | tt, ss_cold, ff_hot | extracted top level | met |
| hysteresis | rising minus falling trip at the rail (transistors) | 20 to 50 | 30.7 | 32.97 | 36.74 | mV | tt, ss_cold, ff_hot | extracted top level | met |
| reset_hold_on_ramp | highest reset output for every rail from 1.0 V to the rising trip on a 0 to 1.8 V ramp of 100 us, every mismatch sample (transistors) | at most 0.2 | 1.247e-05 |  | 3.704e-05 | V | 16 samples at ss_cold | extracted top level | met |
| brownout_assert_delay | reset asserted after a 100 ns step of the rail from 1.8 to 1.40 V (transistors) | at most 10 | 0.814 | 1.144 | 1.311 | us | tt, ss_cold, ff_hot | extracted top level | met |
| brownout_hold | highest reset output as the rail falls on from 1.40 to 0.9 V over 100 us (transistors) | at most 0.2 | 0.0001916 | 0.0002809 | 0.0004249 | V | tt, ss_cold, ff_hot | extracted top level | met |
| function_typical | power-up: reset released, calibration done, after the rail reaches 1.62 V on the 10 us ramp, typical corner alone (transistors) | at most 100 |  | 77.61 |  | us | tt | extracted top level | met |
| function_corners | power-up: reset released, calibration done, after the rail reaches 1.62 V on the 10 us ramp (transistors) | at most 100 | 72.6 | 77.61 | 79.61 | us | tt, ss_cold, ff_hot | extracted top level | met |
| quiescent_current | rail current at 1.8 V after calibration, clock stopped, from a transient (transistors) | at most 20 |  | 9.118 |  | uA | tt | extracted top level | met |
| model_agreement | falling trip of the real-number model against the transistors, absolute difference | at most 10 |  | 0.44 |  | mV | tt | model against the whole circuit (extracted top level and blocks) | met |
| trip_yield | modelled yield of the falling trip within 1.45 to 1.55 V over 2000 samples | at least 99.9 (stretch) |  | 100 |  | % | tt | model, fitted on extracted top level and blocks | met (stretch) |
| logic_bench | failed checks of the self-checking sequencer bench around the model (Icarus) | at most 0 |  | 0 |  |  | tt | Icarus | met |
| logic_reset_unknowns | outputs left unknown after reset in the Icarus reset test | at most 0 |  | 0 |  |  | tt | Icarus | met |
| flow_setup_slack | worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | 3.124 |  | ns | tt | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty | met |
| flow_hold_slack | worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | 0.1586 |  | ns | tt | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty | met |
| flow_route_violations | detailed-route violations of the sequencer | at most 0 |  | 0 |  |  | tt | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty | met |

### Project rows

These rows stand for the cases found in the design review (`doc/design_review.rst`).

| Row | Condition | Limit | Min | Typ (tt) | Max | Unit | Measured at | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| slow_ramp_release | rail at the first release minus the rising trip of the same part, on a 0.18 V/ms ramp through the band (transistors) | at least -5 | -2.669 | -2.506 | -2.506 | mV | tt, ss_cold | extracted top level | met |
| slow_ramp_single_release | lowest rst_n over the rail after the first release, to the end of the slow ramp (transistors) | at least 0.9 | 0.9998 | 0.9998 | 0.9998 | share of the rail | tt, ss_cold | extracted top level | met |
| range_step_no_reset | lowest reset output through 100 ns rail steps from 1.98 to 1.62 V and back, after calibration (transistors) | at least 1.4 | 1.62 | 1.62 | 1.62 | V | tt, ss_cold, ff_hot | extracted top level | met |
| dip_release_hold | highest reset output after a dip to 1.28 V, below ref_ok's trip at ss_cold, with the rail back inside the hysteresis band, a third of it above the falling trip, where cmp's low state holds reset (transistors) | at most 0.2 | 3.695e-05 | 3.853e-05 | 0.0001839 | V | tt, ss_cold, ff_hot | extracted top level | met |
| dip_return_in_band | rail to which events returns after the starving dip, above the falling trip at the held code, as a share of the hysteresis (transistors) | 0.2 to 0.8 | 0.331 | 0.356 | 0.356 | share of the hysteresis | tt, ss_cold, ff_hot | extracted top level | met |
| trim_code_held | trim code that the trip bench picks at 27 C, less the code that bench/whole.spice holds for the corner (transistors) | 0 to 0 | 0 | 0 | 0 | codes | tt, ss_cold, ff_hot | extracted top level | met |
| no_search_on_starved_ref | lowest rail while the calibration search runs, on a power-up that pauses at 1.35 V for 100 us (transistors) | at least 1.45 | 1.795 | 1.795 | 1.796 | V | tt, ss_cold, ff_hot | extracted top level | met |
| pause_release | reset released after the rail reaches 1.62 V, following the 100 us pause at 1.35 V (transistors) | at most 100 | 43.6 | 43.6 | 44.6 | us | tt, ss_cold, ff_hot | extracted top level | met |
| step_vref_margin | vref minus the tap through the 100 ns step to 1.40 V and 20 us there, at the trimmed code (transistors) | at least 0 | 45.63 |  | 81.58 | mV | 8 samples at ff_hot | extracted top level | met |
| starved_pause_mismatch | lowest rail while the search runs, on a power-up that pauses at 1.35 V for 100 us (transistors) | at least 1.45 | 1.796 |  | 1.796 | V | 8 samples at ss_cold | extracted top level | met |
| dip_search_hit | cal_en as the rail dips, so the dip falls inside a running search (transistors) | at least 1.0 | 1.8 | 1.8 | 1.8 | V | tt, ss_cold, ff_hot | extracted top level | met |
| dip_search_restart | a new search starts after a dip into the running one; no figure without it (transistors) | at least 0 | 38.1 | 43.1 | 46.1 | us | tt, ss_cold, ff_hot | extracted top level | met |
| dip_search_release | reset released after the rail is back at 1.62 V, following a dip into the search (transistors) | at most 100 | 74.23 | 79.23 | 82.28 | us | tt, ss_cold, ff_hot | extracted top level | met |
| ramp_1v62_release | reset released within 100 us of a 100 us ramp reaching 1.60 V, rail held at 1.62 V (transistors) | at most 100 | 62.71 |  | 66.71 | us | 16 samples at ss_cold | extracted top level | met |
| brownout_recovery_hold | highest reset output from 1 us after a brown-out to 1.40 V asserts it, clock running (transistors) | at most 0.2 | 6.847e-06 | 1.355e-05 | 1.653e-05 | V | tt, ss_cold, ff_hot | extracted top level | met |
| brownout_recovery_release | reset released after the rail returns to 1.8 V past 1.62 V, without a new search (transistors) | at most 10 | 0.2516 | 0.2516 | 0.3046 | us | tt, ss_cold, ff_hot | extracted top level | met |
| brownout_no_recalibration | highest cal_en through a brown-out above the POR and its recovery (transistors) | at most 0.2 | 0.0002899 | 0.0002993 | 0.0003717 | V | tt, ss_cold, ff_hot | extracted top level | met |
| dip_recovery_hold | highest reset output from 1 us after a 20 us dip to 0.8 V asserts it until the rail is back at 1.62 V (transistors) | at most 0.2 | 2.845e-05 | 0.0001304 | 0.0001577 | V | tt, ss_cold, ff_hot | extracted top level | met |
| dip_recalibrates | highest cal_en after the dip to 0.8 V, so a new search runs (transistors) | at least 1.0 | 1.864 | 1.903 | 1.903 | V | tt, ss_cold, ff_hot | extracted top level | met |
| dip_recovery_release | reset released after the rail is back at 1.62 V, following the dip to 0.8 V (transistors) | at most 100 | 74.79 | 78.79 | 82.79 | us | tt, ss_cold, ff_hot | extracted top level | met |
| trim_span_high | falling trip at code 15 against code 8, after calibration (transistors) | at least 10 | 10.6 | 10.64 | 10.69 | % | tt, ss_cold, ff_hot | extracted top level | met |
| trim_span_low | falling trip at code 0 against code 8, after calibration (transistors) | at most -10 | -12.28 | -12.14 | -12.06 | % | tt, ss_cold, ff_hot | extracted top level | met |
| model_rise_agreement | rising trip of the real-number model against the whole circuit at the trimmed code, absolute difference | at most 10 |  | 0.65 |  | mV | tt | model against the whole circuit (extracted top level and blocks) | met |
| model_code0_agreement | falling trip of the model against the whole circuit at divider code 0, absolute difference | at most 10 |  | 1.32 |  | mV | tt | model against the whole circuit (extracted top level and blocks) | met |
| model_code15_agreement | falling trip of the model against the whole circuit at divider code 15, absolute difference | at most 10 |  | 0.91 |  | mV | tt | model against the whole circuit (extracted top level and blocks) | met |
| model_release_agreement | power-up release of the model against the whole circuit, after 1.62 V on the 10 us ramp, absolute difference | at most 10 |  | 1.11 |  | us | tt | model against the whole circuit (extracted top level and blocks) | met |
| dac_span_high | input-referred threshold at DAC code 31 against code 16, hysteresis off (transistors, dac_codes bench) | at least 20 |  | 25.39 |  | mV | tt | extracted | met |
| dac_span_low | input-referred threshold at DAC code 16 against code 0, hysteresis off (transistors, dac_codes bench) | at least 20 |  | 27.64 |  | mV | tt | extracted | met |
| dac_lsb | mean DAC step, input-referred; the search leaves half of it, which must stay inside the 1 mV residual of the offset budget (transistors, dac_codes bench) | at most 2 |  | 1.711 |  | mV | tt | extracted | met |
| hyst_mismatch | calibrated hysteresis at the rail, for the ratio that trims the trip to 1.50 V, every mismatch sample (transistors) | 20 to 50 | 26.93 | 32.13 | 42.93 | mV | 20 samples at each of tt, ss_cold, ff_hot | extracted | met |
| slow_fall_hold | highest reset output from 1 us after assertion on a 4 mV/us fall from 1.5 to 0.9 V (transistors) | at most 0.2 | 0.0002138 |  | 0.0002646 | V | ss_cold temp=-40, ss_cold temp=27 | extracted top level | met |
| starve_margin | least of vref minus the tap while por_ok is high and the rail below the falling trip, on a 1 mV/us fall from 1.50 V after the calibrated power-up of pause (transistors) | at least 5 | 9.126 | 9.126 | 20.09 | mV | tt, ss_cold, ff_hot | extracted top level | met |
| starve_margin_mismatch | least of vref minus the tap while por_ok is high and the rail below the falling trip, on a 1 mV/us fall from 1.50 V after the calibrated power-up of pause, every mismatch sample (transistors) | at least 5 | 8.45 |  | 21.47 | mV | 8 samples at ss_cold | extracted top level | met |
| reramp_least_hysteresis | rail at which reset is released on the 2 mV/us re-ramp from 1.40 V (the part's rising trip), less the same part's falling trip and the least hysteresis of 20 mV, every mismatch sample (transistors) | at least 0 | 15.29 |  | 27.67 | mV | 16 samples at ss_cold | extracted top level | met |
| vi_loop_stability_comp | phase margin of the hysteresis current's vref-to-current loop in bm_comp, on bm_ref's bias (transistors) | at least 45 | 60.48 | 68.72 | 75.88 | deg | tt, ss_cold, ff_hot | extracted | met |
| vi_loop_stability_dac | phase margin of the DAC's vref-to-current loop in bm_dac, on bm_ref's bias (transistors) | at least 45 | 58.48 | 66.92 | 74.22 | deg | tt, ss_cold, ff_hot | extracted | met |
| ref_settle_fast_ramp_cold | reference settled within 2 % after the rail reaches 1.40 V, 0 to 1.8 V in 10 us from zero current, in the macro with every consumer of vref on it, at -40 C (start-up) | at most 20 | 2.531 | 2.586 | 2.586 | us | tt temp=-40, ff_hot temp=-40 | extracted top level | met |
| ref_settle_slow_ramp_cold | reference settled within 2 % after the rail reaches 1.40 V, 0 to 1.8 V in 1 ms from zero current, in the macro with every consumer of vref on it, at -40 C (start-up) | at most 20 | 0 | 0 | 0 | us | tt temp=-40, ff_hot temp=-40 | extracted top level | met |

### Drawn blocks alone

Each drawn block also has a configuration of its own, in which its row runs on its extracted layout with the other blocks' schematics around it, and signoff checks its DRC and LVS there. The macro's own configuration, `blurail_monitor_top`, runs its row on the extracted macro and checks its LEF as well. The verdict is that of the block's whole run, DRC and LVS included. From the CI run of 2026-12-27 (commit a859647, signoff 1.6c):

| Block | Verdict | Area (um2) | Row | Limit | Figure | Measured at | Status |
|---|---|---|---|---|---|---|---|
| blurail_monitor_top | SIGNOFF PASS | 175,180 | function_corners | at most 100 us | 72.6 to 79.61 us | tt, ss_cold, ff_hot | met |
| bm_calsw | SIGNOFF PASS | 613 | offset_after_cal | -2 to 2 mV | -0.6436 to 1.201 mV | 20 samples at each of tt, ss_cold, ff_hot | met |
| bm_comp | SIGNOFF PASS | 19,938 | hysteresis | 20 to 50 mV | 30.44 to 36.24 mV | tt, ss_cold, ff_hot | met |
| bm_dac | SIGNOFF PASS | 23,407 | offset_after_cal | -2 to 2 mV | -1.25 to 1.528 mV | 20 samples at each of tt, ss_cold, ff_hot | met |
| bm_div | SIGNOFF PASS | 9,569 | trip_falling | 1.45 to 1.55 V | 1.498 to 1.529 V | tt, ss_cold, ff_hot | met |
| bm_out | SIGNOFF PASS | 220 | brownout_assert_delay | at most 10 us | 0.4557 to 0.6825 us | tt, ss_cold, ff_hot | met |
| bm_por | SIGNOFF PASS | 13,281 | por_falling_threshold | 1.05 to 1.35 V | 1.166 to 1.247 V | tt, ss_cold, ff_hot | met |
| bm_ref | SIGNOFF PASS | 24,982 | ref_line_regulation | at most 2 % | 1.252 to 1.38 % | tt, ss_cold, ff_hot | met |

## Trip and trim

The trip bench picks the divider code at 27 C from one run at code 8, aiming at 1.50 V, and then calibrates the whole circuit and sweeps the rail at the corner's temperature with that code held. Trips are read on `rst_n`. Figures from the CI run of 2026-12-27 (commit a859647, signoff 1.6c), with the blocks extracted top level:

| Corner | Falling trip at code 8, 27 C (V) | Code | Falling trip (V) | Rising trip (V) | Hysteresis (mV) |
|---|---|---|---|---|---|
| tt | 1.4736 | 9 | 1.4973 | 1.5302 | 33.0 |
| ss_cold | 1.4924 | 8 | 1.4982 | 1.5349 | 36.7 |
| ff_hot | 1.4645 | 10 | 1.5278 | 1.5586 | 30.7 |

The divider's 16 codes come from one operating point of bm_div (extracted) at a 1.5 V rail, fitted as tap = vdd ratio / (1 + step (code - 8)). The model's falling trip at each code is anchored at the transistors' trip at the tt code (9, 1.4973 V), and it scales as 1 / (ratio - line) because vref follows the rail by 25.2 mV/V. Model figures are from the CI run of 2026-12-27 (commit a859647, signoff 1.6c). The trim bench's trips come from the CI run of 2026-12-27 (commit a859647, signoff 1.6c). That bench falls at 4 mV/us and reads `cmp` after one calibration, so its trips sit a few mV from the trip bench's.

| Code | tap/rail (fit) | Falling trip, model (V) | Shift from code 8 (%) | Falling trip, transistors (V) |
|---|---|---|---|---|
| 0 | 0.60289 | 1.2975 | -12.03 | 1.2925 (trim bench) |
| 1 | 0.59323 | 1.3196 | -10.54 |  |
| 2 | 0.58387 | 1.3417 | -9.04 |  |
| 3 | 0.57480 | 1.3638 | -7.54 |  |
| 4 | 0.56601 | 1.3860 | -6.03 |  |
| 5 | 0.55748 | 1.4082 | -4.53 |  |
| 6 | 0.54921 | 1.4304 | -3.02 |  |
| 7 | 0.54118 | 1.4527 | -1.51 |  |
| 8 | 0.53338 | 1.4750 | +0.00 | 1.4710 (trim bench) |
| 9 | 0.52580 | 1.4973 | +1.51 | 1.4973 (model bench) |
| 10 | 0.51843 | 1.5196 | +3.03 |  |
| 11 | 0.51127 | 1.5420 | +4.55 |  |
| 12 | 0.50430 | 1.5644 | +6.07 |  |
| 13 | 0.49752 | 1.5869 | +7.59 |  |
| 14 | 0.49092 | 1.6094 | +9.11 |  |
| 15 | 0.48450 | 1.6319 | +10.64 | 1.6274 (trim bench) |

At tt the model puts code 15 at +10.64 % and code 0 at -12.03 % of code 8, against +10.64 % and -12.14 % in the rows trim_span_high and trim_span_low.

![Falling trip against trim code](datasheet_trim.png)

The model's spread of the trimmed trip over 2000 parts is below. Each part draws its mismatch of vref, divider, offset, DAC and hysteresis, is trimmed at 27 C as in the trip bench, and is then held at -40, 27 and 125 C. The dashed curve puts every part at code 9, which shows the spread that the trim removes. From the CI run of 2026-12-27 (commit a859647, signoff 1.6c) (model).

![Modelled falling trip of 2000 parts](datasheet_yield.png)

## Reference

vref against the rail at three temperatures, from DC sweeps of bm_ref (extracted) in the CI run of 2026-12-27 (commit a859647, signoff 1.6c). The fit gives 0.8025 V at 27 C and 1.8 V, a slope of 25.2 mV/V above the headroom point, and headroom down to a rail of about 1.16 V at tt. The dashed line marks 1.40 V, the lowest rail of the line regulation row. Rails below the POR threshold (1.166 to 1.247 V over the corners, row por_falling_threshold) are held in reset by the POR whatever vref does, and the sweeps are plotted there as ngspice returned them.

![vref against rail](datasheet_vref.png)

## Comparator and offset DAC

The offset DAC steers unit currents into the comparator's load. The plot gives the input-referred threshold (tap - vref at which `cmp` switches, hysteresis off) at each of the 32 codes beside the model's fit of one weight a bit. The thresholds were measured on the comparator path with bm_ref extracted, bm_calsw extracted, bm_comp extracted, bm_dac extracted, in the CI run of 2026-12-27 (commit a859647, signoff 1.6c). The fit puts the LSB at 1.74 mV and the whole span at 52.5 mV, and it misses the measured thresholds by 0.49 mV at most.

![DAC transfer](datasheet_dac.png)

## Real-number model

The real-number SystemVerilog model (`model/blurail_monitor.sv`) takes its parameters from block simulations at the corner it runs at. Its falling and rising trips at the trimmed code, its falling trip at divider codes 0 and 15 and its power-up release are compared with the whole circuit's. The block runs used bm_ref extracted, bm_div extracted, bm_calsw extracted, bm_comp extracted, bm_dac extracted, bm_por extracted, bm_out extracted. The noise figure is an estimate from .noise, since the devices are silent in a transient. Figures printed by the model bench in the CI run of 2026-12-27 (commit a859647, signoff 1.6c):

| Figure | Value | Unit |
|---|---|---|
| Divider code picked at 27 C | 9 |  |
| Falling trip, model | 1.498 | V |
| Falling trip, transistors | 1.497 | V |
| Difference (row model_agreement) | 0.44 | mV |
| Rising trip, model | 1.53 | V |
| Rising trip, transistors | 1.53 | V |
| Difference (row model_rise_agreement) | 0.65 | mV |
| Hysteresis, model | 31.87 | mV |
| Hysteresis, transistors | 32.97 | mV |
| Falling trip at divider code 0, model | 1.298 | V |
| Falling trip at divider code 0, transistors | 1.296 | V |
| Difference (row model_code0_agreement) | 1.32 | mV |
| Falling trip at divider code 15, model | 1.633 | V |
| Falling trip at divider code 15, transistors | 1.632 | V |
| Difference (row model_code15_agreement) | 0.91 | mV |
| Power-up release after 1.62 V, model | 76.5 | us |
| Power-up release after 1.62 V, transistors | 77.61 | us |
| Difference (row model_release_agreement) | 1.11 | us |
| DAC LSB, input-referred | 1.711 | mV |
| Largest DAC misfit of the bit-weight fit | 0.492 | mV |
| Raw offset sigma, 20 copies of the comparator path | 3.71 | mV |
| Input-referred noise (estimate from .noise) | 76.4 | uV rms |
| Comparator delay, 50 mV overdrive, rising | 0.332 | us |
| Comparator delay, 50 mV overdrive, falling | 0.343 | us |
| Lowest falling trip of 2000 trimmed parts, 3 temperatures | 1.489 | V |
| Highest falling trip of 2000 trimmed parts, 3 temperatures | 1.528 | V |
| Parts within 1.45 to 1.55 V at one fixed code, 27 C | 99.1 | % |
| Parts within 1.45 to 1.55 V, trimmed, every temperature (row trip_yield) | 100 | % |

## Layout

The macro and its seven blocks are Magic Tcl scripts in `layout/` that place the kit's device generators, or the drawn blocks, and draw their own wiring. The pictures are drawn by `layout/png.py` from the layouts and are not tied to a run. The notes are in `doc/layout_*.md`, the macro's floorplan and pins in `doc/layout_blurail_monitor.md`.

![blurail_monitor](layout_blurail_monitor.png)

| bm_ref | bm_div | bm_calsw | bm_comp |
|---|---|---|---|
| ![bm_ref](layout_bm_ref.png) | ![bm_div](layout_bm_div.png) | ![bm_calsw](layout_bm_calsw.png) | ![bm_comp](layout_bm_comp.png) |

| bm_dac | bm_por | bm_out |
|---|---|---|
| ![bm_dac](layout_bm_dac.png) | ![bm_por](layout_bm_por.png) | ![bm_out](layout_bm_out.png) |

## Not met and not measured

- Every measured row is met.
- Open in `signoff/pending`, each with its reason: dac_unit_sigma, comp_offset_sigma, dac_lsb_crossed, bm_dac_trim_coupling.
- The timing diagram, the reference curves, the trim table and the DAC transfer are at tt only.
