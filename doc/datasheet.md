_This file is written by `doc/make_datasheet.py` from the runs named in it._

# blurail-monitor

blurail-monitor is a supply supervisor for the SKY130 1.8 V core rail. It holds the active-low reset `rst_n` at power-up and whenever the rail browns out below a falling trip of 1.50 V, and it runs from the very rail it watches. A MOS-only beta-multiplier reference, a trimmed res_high_po divider and a two-stage comparator with 20 to 50 mV of hysteresis make the decision. A coarse power-on reset holds reset on the low rails where the reference has no headroom. At every power-up a small sequencer cancels the comparator's offset with a 5-bit current DAC before it lets reset go.

The circuit is hand-written SPICE on the sky130A kit, and the sequencer is SystemVerilog for sky130_fd_sc_hd. The reference (bm_ref) and the comparator with its DAC (bm_comp, bm_dac) are drawn in Magic, and the other blocks are simulated from their schematics with estimated wire loads.

Unless a table says otherwise, the figures come from the CI run of 2026-12-25 (commit a510979, signoff 1.6c).

Main figures, over the three sign-off corners unless a corner is named:

- Falling trip after trim and calibration: 1.496 to 1.526 V
- Hysteresis at the rail: 29.59 to 35.48 mV
- Comparator offset after calibration: -0.8347 to 1.485 mV
- Reset released after the rail reaches 1.62 V on a 10 us ramp: 78.6 to 87.61 us
- Reset asserted after a 100 ns step to 1.40 V: 0.673 to 1.127 us
- Quiescent current at 1.8 V, tt, 27 C, clock stopped: 9.111 uA

## Pins

| Pin | Direction | Levels | Function |
|---|---|---|---|
| vdd | supply | 0 to 1.98 V | Supervised rail, and the supply of every block |
| vss | ground | 0 V | Ground |
| clk | input | CMOS, vss to vdd | 1 MHz clock of the sequencer, needed from power-up until two clocks after each calibration |
| trim3, trim2, trim1, trim0 | input | static, tied to vdd or vss | Divider code (trim3 is the MSB). Code 8 is the middle, and each step moves the trip by about 1.45 % |
| rst_n | output | push-pull, vss to vdd | Reset, active low |

The trim code is chosen once per part at 27 C, where it absorbs the reference's process spread, and is then held. The clock must run for two clocks after `rst_n` rises, which put the found code back on the DAC, and it can be stopped after that. The quiescent current is measured with the clock stopped. A later power-on reset holds `rst_n` low until the clock runs again and a new calibration has finished. The testbenches drive `clk` through a kit buffer and 1 kohm with 2 ns edges, tie the trim pins through 1 kohm, and load `rst_n` with a sky130_fd_sc_hd__buf_2 input and 50 fF of wire.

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

The diagram below is the `recover` bench at tt (extracted ref, comp, dac; schematic div, calsw, por, out), from the CI run of 2026-12-25 (commit a510979, signoff 1.6c). The clock runs throughout, and every signal is plotted against its own rail level of 1.8 V.

![Power-up, brown-out and dip at tt](datasheet_timing.png)

On power-up the rail passes 1.62 V at 9.0 us. `por_ok` rises at 10.6 us and `ref_ok` at 45.7 us, after its own release delay. `cal_en` is high from 57.6 to 89.6 us while the search runs, and `cal_done` and `rst_n` rise at 93.6 us, 84.6 us after the rail passed 1.62 V.

The brown-out takes the rail down to 1.40 V for about 10 us. `rst_n` falls 0.92 us after the rail leaves 1.62 V and comes back 0.25 us after the rail returns past 1.62 V. The POR stays released, so `cal_done` holds, and no new search runs (`cal_en` peaks at 0.18 mV).

The dip takes the rail to 0.80 V. `rst_n` falls 0.73 us and `por_ok` 0.72 us after the rail leaves 1.62 V, and `cal_done` is cleared with `por_ok`. After the rail is back at 1.62 V (at 181.8 us), `por_ok` rises at 184.0 us, `ref_ok` at 217.5 us, a new search starts at 229.6 us, and `rst_n` is released at 265.6 us, 83.8 us after the rail's return.

![Brown-out at tt](datasheet_brownout.png)

Timing rows over the corners, from the CI run of 2026-12-25 (commit a510979, signoff 1.6c):

| Row | Condition | Min | Typ (tt) | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| function_corners | power-up: reset released, calibration done, after the rail reaches 1.62 V on the 10 us ramp (transistors) | 78.6 | 84.61 | 87.61 | at most 100 | us |
| brownout_assert_delay | reset asserted after a 100 ns step of the rail from 1.8 to 1.40 V (transistors) | 0.673 | 0.9657 | 1.127 | at most 10 | us |
| brownout_recovery_release | reset released after the rail returns to 1.8 V past 1.62 V, without a new search (transistors) | 0.2459 | 0.2503 | 0.2971 | at most 10 | us |
| dip_recovery_release | reset released after the rail is back at 1.62 V, following the dip to 0.8 V (transistors) | 76.78 | 83.79 | 88.79 | at most 100 | us |
| dip_search_release | reset released after the rail is back at 1.62 V, following a dip into the search (transistors) | 76.23 | 81.23 | 85.28 | at most 100 | us |
| pause_release | reset released after the rail reaches 1.62 V, following the 1.30 V pause (transistors) | 43.6 | 43.6 | 44.6 | at most 100 | us |
| ramp_1v62_release | reset released within 100 us of a 100 us ramp reaching 1.60 V, rail held at 1.62 V (transistors) | 76.71 |  | 84.69 | at most 100 | us |
| ref_settle_fast_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 10 us from zero current (start-up) | 2.289 | 3.147 | 3.632 | at most 20 | us |
| ref_settle_slow_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 1 ms from zero current (start-up) | 0 | 0 | 6.745 | at most 20 | us |

## Electrical characteristics

Every row of the specification (the locked rows) and of the project, from the CI run of 2026-12-25 (commit a510979, signoff 1.6c). That run of `signoff/blurail_monitor.toml` ended SIGNOFF PASS. Min and Max run over every corner and mismatch sample a row names. Typ is the tt value, or the mean of the tt samples. A cell is left blank where the row gives one value only. From says which blocks the row's bench simulated from their Magic extraction (with wiring capacitance) and which from the schematic, or that the figure is the real-number model's or Icarus's. The nets between blocks keep estimated wire loads. Status is signoff's verdict on the row, and a stretch row gates nothing.

### Specification

| Row | Condition | Limit | Min | Typ (tt) | Max | Unit | Measured at | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| ref_line_regulation | reference deviation from its 1.8 V value, rail 1.40 to 1.98 V (transistors) | at most 2 | 1.259 | 1.315 | 1.401 | % | tt, ss_cold, ff_hot | extracted | met |
| ref_settle_fast_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 10 us from zero current (start-up) | at most 20 | 2.289 | 3.147 | 3.632 | us | tt, ss_cold, ff_hot | extracted | met |
| ref_settle_slow_ramp | reference settled within 2% after the rail reaches 1.40 V, 0 to 1.8 V in 1 ms from zero current (start-up) | at most 20 | 0 | 0 | 6.745 | us | tt, ss_cold, ff_hot | extracted | met |
| ref_loop_stability | peak magnitude of the reference's positive-feedback loop gain, loop broken at its operating point (stability) | at most -1 | -6.126 | -6.011 | -5.925 | dB | tt, ss_cold, ff_hot | extracted | met |
| ref_drift | box-method reference drift from -40 to 125 C at the corner supply (schematic) | at most 150 (stretch) | 22.03 | 32.59 | 64.25 | ppm/C | tt, ss_cold, ff_hot | extracted | met (stretch) |
| por_falling_threshold | rail at which the coarse POR asserts on a slow fall (transistors) | 1.05 to 1.35 | 1.176 | 1.22 | 1.256 | V | tt, ss_cold, ff_hot | schematic | met |
| offset_after_cal | comparator offset (midpoint of the two input trips) after calibration, every mismatch sample (transistors) | -2 to 2 | -0.8347 | 0.3715 | 1.485 | mV | 20 samples at each of tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic calsw | met |
| offset_before_cal | comparator offset before calibration, printed beside the calibrated one (transistors) | printed (stretch) | -5.857 | -0.8602 | 8.755 | mV | 20 samples at each of tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic calsw | printed (stretch) |
| trip_falling | falling trip at the rail after divider trim (code picked per corner at 27 C, then held) and calibration (extracted core) | 1.45 to 1.55 | 1.496 | 1.496 | 1.526 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| hysteresis | rising minus falling trip at the rail (transistors) | 20 to 50 | 29.59 | 31.82 | 35.48 | mV | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| reset_hold_on_ramp | highest reset output for every rail from 1.0 V to the rising trip on a 0 to 1.8 V ramp of 100 us, every mismatch sample (transistors) | at most 0.2 | 1.362e-05 |  | 0.0002037 | V | 16 samples at ss_cold | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| brownout_assert_delay | reset asserted after a 100 ns step of the rail from 1.8 to 1.40 V (transistors) | at most 10 | 0.673 | 0.9657 | 1.127 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| brownout_hold | highest reset output as the rail falls on from 1.40 to 0.9 V over 100 us (transistors) | at most 0.2 | 0.0003901 | 0.0006179 | 0.0007544 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| function_typical | power-up: reset released, calibration done, after the rail reaches 1.62 V on the 10 us ramp, typical corner alone (transistors) | at most 100 |  | 84.61 |  | us | tt | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| function_corners | power-up: reset released, calibration done, after the rail reaches 1.62 V on the 10 us ramp (transistors) | at most 100 | 78.6 | 84.61 | 87.61 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| quiescent_current | rail current at 1.8 V after calibration, clock stopped, from a transient (transistors) | at most 20 |  | 9.111 |  | uA | tt | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| model_agreement | falling trip of the real-number model against the transistors, absolute difference | at most 10 |  | 0.39 |  | mV | tt | model against the whole circuit (extracted ref, comp, dac; schematic div, calsw, por, out) | met |
| trip_yield | modelled yield of the falling trip within 1.45 to 1.55 V over 2000 samples | at least 99.9 (stretch) |  | 100 |  | % | tt | model, fitted on extracted ref, comp, dac; schematic div, calsw, por, out | met (stretch) |
| logic_bench | failed checks of the self-checking sequencer bench around the model (Icarus) | at most 0 |  | 0 |  |  | tt | Icarus | met |
| logic_reset_unknowns | outputs left unknown after reset in the Icarus reset test | at most 0 |  | 0 |  |  | tt | Icarus | met |
| flow_setup_slack | worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | 8.538 |  | ns | tt | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty | met |
| flow_hold_slack | worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | 0.0875 |  | ns | tt | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty | met |
| flow_route_violations | detailed-route violations of the sequencer | at most 0 |  | 0 |  |  | tt | OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty | met |

### Project rows

These rows stand for the cases found in the design review (`doc/design_review.rst`).

| Row | Condition | Limit | Min | Typ (tt) | Max | Unit | Measured at | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| range_step_no_reset | lowest reset output through 100 ns rail steps from 1.98 to 1.62 V and back, after calibration (transistors) | at least 1.4 | 1.62 | 1.62 | 1.62 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_release_hold | highest reset output after a dip to 1.28 V that starves the reference, with the rail back at 1.48 V (transistors) | at most 0.2 | 2.503e-06 | 2.503e-06 | 0.0001752 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| no_search_on_starved_ref | lowest rail while the calibration search runs, on a power-up that pauses at 1.30 V for 200 us (transistors) | at least 1.45 | 1.795 | 1.795 | 1.796 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| pause_release | reset released after the rail reaches 1.62 V, following the 1.30 V pause (transistors) | at most 100 | 43.6 | 43.6 | 44.6 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| step_vref_margin | vref minus the tap through the 100 ns step to 1.40 V and 20 us there, at the trimmed code (transistors) | at least 0 | 53.8 |  | 93.26 | mV | 8 samples at ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| starved_pause_mismatch | lowest rail while the search runs, on a power-up that pauses at 1.35 V for 100 us (transistors) | at least 1.45 | 1.795 |  | 1.796 | V | 8 samples at ss_cold | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_search_hit | cal_en as the rail dips, so the dip falls inside a running search (transistors) | at least 1.0 | 1.8 | 1.8 | 1.8 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_search_restart | a new search starts after a dip into the running one; no figure without it (transistors) | at least 0 | 40.1 | 45.1 | 49.1 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_search_release | reset released after the rail is back at 1.62 V, following a dip into the search (transistors) | at most 100 | 76.23 | 81.23 | 85.28 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| ramp_1v62_release | reset released within 100 us of a 100 us ramp reaching 1.60 V, rail held at 1.62 V (transistors) | at most 100 | 76.71 |  | 84.69 | us | 16 samples at ss_cold | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| brownout_recovery_hold | highest reset output from 1 us after a brown-out to 1.40 V asserts it, clock running (transistors) | at most 0.2 | 5.591e-06 | 1.136e-05 | 1.436e-05 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| brownout_recovery_release | reset released after the rail returns to 1.8 V past 1.62 V, without a new search (transistors) | at most 10 | 0.2459 | 0.2503 | 0.2971 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| brownout_no_recalibration | highest cal_en through a brown-out above the POR and its recovery (transistors) | at most 0.2 | 0.0001752 | 0.000184 | 0.0002374 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_recovery_hold | highest reset output from 1 us after a 20 us dip to 0.8 V asserts it until the rail is back at 1.62 V (transistors) | at most 0.2 | 3.138e-05 | 0.0002185 | 0.0003865 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_recalibrates | highest cal_en after the dip to 0.8 V, so a new search runs (transistors) | at least 1.0 | 1.872 | 1.891 | 1.891 | V | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dip_recovery_release | reset released after the rail is back at 1.62 V, following the dip to 0.8 V (transistors) | at most 100 | 76.78 | 83.79 | 88.79 | us | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| trim_span_high | falling trip at code 15 against code 8, after calibration (transistors) | at least 10 | 10.68 | 10.73 | 10.78 | % | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| trim_span_low | falling trip at code 0 against code 8, after calibration (transistors) | at most -10 | -12.56 | -12.26 | -12.14 | % | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dac_span_high | input-referred threshold at DAC code 31 against code 16, hysteresis off (transistors, model bench) | at least 20 |  | 25.22 |  | mV | tt | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dac_span_low | input-referred threshold at DAC code 16 against code 0, hysteresis off (transistors, model bench) | at least 20 |  | 27.36 |  | mV | tt | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| dac_lsb | mean DAC step, input-referred; the search leaves half of it, which must stay inside the 1 mV residual of the offset budget (transistors, model bench) | at most 2 |  | 1.696 |  | mV | tt | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| hyst_mismatch | calibrated hysteresis at the rail, for the ratio that trims the trip to 1.50 V, every mismatch sample (transistors) | 20 to 50 | 26.26 | 31.35 | 42.12 | mV | 20 samples at each of tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic calsw | met |
| slow_ramp_release | rail at the first release minus the rising trip of the same part, on a 0.18 V/ms ramp through the band (transistors) | at least -5 | -2.664 | -2.383 | -2.383 | mV | tt, ss_cold | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| slow_ramp_single_release | lowest rst_n over the rail after the first release, to the end of the slow ramp (transistors) | at least 0.9 | 0.9998 | 0.9998 | 0.9998 | share of the rail | tt, ss_cold | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| slow_fall_hold | highest reset output from 1 us after assertion on a 4 mV/us fall from 1.5 to 0.9 V (transistors) | at most 0.2 | 0.0003956 |  | 0.0006042 | V | ss_cold temp=-40, ss_cold temp=27 | extracted ref, comp, dac; schematic div, calsw, por, out | met |
| vi_loop_stability_comp | phase margin of the hysteresis current's vref-to-current loop in bm_comp, on bm_ref's bias (transistors) | at least 45 | 59.98 | 68.25 | 75.49 | deg | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw | met |
| vi_loop_stability_dac | phase margin of the DAC's vref-to-current loop in bm_dac, on bm_ref's bias (transistors) | at least 45 | 58.68 | 67.05 | 74.3 | deg | tt, ss_cold, ff_hot | extracted ref, comp, dac; schematic div, calsw | met |

### Drawn blocks alone

Each drawn block also has a configuration of its own, in which its row runs on its extracted layout with the other blocks' schematics around it, and signoff checks its DRC and LVS there. The verdict is that of the block's whole run, DRC and LVS included. From the CI run of 2026-12-25 (commit a510979, signoff 1.6c):

| Block | Verdict | Area (um2) | Row | Limit | Figure | Measured at | Status |
|---|---|---|---|---|---|---|---|
| bm_comp | SIGNOFF PASS | 18,737 | hysteresis | 20 to 50 mV | 29.41 to 35.13 mV | tt, ss_cold, ff_hot | met |
| bm_dac | SIGNOFF PASS | 23,131 | offset_after_cal | -2 to 2 mV | -0.8611 to 1.495 mV | 20 samples at each of tt, ss_cold, ff_hot | met |
| bm_ref | SIGNOFF PASS | 23,960 | ref_line_regulation | at most 2 % | 1.259 to 1.401 % | tt, ss_cold, ff_hot | met |

## Trip and trim

The trip bench picks the divider code at 27 C from one run at code 8, aiming at 1.50 V, and then calibrates the whole circuit and sweeps the rail at the corner's temperature with that code held. Trips are read on `rst_n`. Figures from the CI run of 2026-12-25 (commit a510979, signoff 1.6c), with the blocks extracted ref, comp, dac; schematic div, calsw, por, out:

| Corner | Falling trip at code 8, 27 C (V) | Code | Falling trip (V) | Rising trip (V) | Hysteresis (mV) |
|---|---|---|---|---|---|
| tt | 1.4723 | 9 | 1.4962 | 1.5281 | 31.8 |
| ss_cold | 1.4911 | 8 | 1.4973 | 1.5328 | 35.5 |
| ff_hot | 1.4633 | 10 | 1.5264 | 1.5560 | 29.6 |

The divider's 16 codes come from one operating point of bm_div (schematic) at a 1.5 V rail, fitted as tap = vdd ratio / (1 + step (code - 8)). The model's falling trip at each code is anchored at the transistors' trip at the tt code (9, 1.4962 V), and it scales as 1 / (ratio - line) because vref follows the rail by 25.2 mV/V. Model figures are from the CI run of 2026-12-25 (commit a510979, signoff 1.6c). The trim bench's trips come from the CI run of 2026-12-25 (commit a510979, signoff 1.6c). That bench falls at 4 mV/us and reads `cmp` after one calibration, so its trips sit a few mV from the trip bench's.

| Code | tap/rail (fit) | Falling trip, model (V) | Shift from code 8 (%) | Falling trip, transistors (V) |
|---|---|---|---|---|
| 0 | 0.60328 | 1.2955 | -12.10 | 1.2896 (trim bench) |
| 1 | 0.59355 | 1.3177 | -10.59 |  |
| 2 | 0.58413 | 1.3399 | -9.09 |  |
| 3 | 0.57500 | 1.3621 | -7.58 |  |
| 4 | 0.56616 | 1.3844 | -6.07 |  |
| 5 | 0.55758 | 1.4067 | -4.55 |  |
| 6 | 0.54925 | 1.4290 | -3.04 |  |
| 7 | 0.54118 | 1.4514 | -1.52 |  |
| 8 | 0.53333 | 1.4738 | +0.00 | 1.4698 (trim bench) |
| 9 | 0.52571 | 1.4962 | +1.52 | 1.4962 (model bench) |
| 10 | 0.51831 | 1.5187 | +3.05 |  |
| 11 | 0.51111 | 1.5412 | +4.57 |  |
| 12 | 0.50411 | 1.5637 | +6.10 |  |
| 13 | 0.49730 | 1.5863 | +7.63 |  |
| 14 | 0.49066 | 1.6089 | +9.17 |  |
| 15 | 0.48421 | 1.6315 | +10.70 | 1.6275 (trim bench) |

At tt the model puts code 15 at +10.70 % and code 0 at -12.10 % of code 8, against +10.73 % and -12.26 % in the rows trim_span_high and trim_span_low.

![Falling trip against trim code](datasheet_trim.png)

The model's spread of the trimmed trip over 2000 parts is below. Each part draws its mismatch of vref, divider, offset, DAC and hysteresis, is trimmed at 27 C as in the trip bench, and is then held at -40, 27 and 125 C. The dashed curve puts every part at code 9, which shows the spread that the trim removes. From the CI run of 2026-12-25 (commit a510979, signoff 1.6c) (model).

![Modelled falling trip of 2000 parts](datasheet_yield.png)

## Reference

vref against the rail at three temperatures, from DC sweeps of bm_ref (extracted) in the CI run of 2026-12-25 (commit a510979, signoff 1.6c). The fit gives 0.8014 V at 27 C and 1.8 V, a slope of 25.2 mV/V above the headroom point, and headroom down to a rail of about 1.20 V at tt. The dashed line marks 1.40 V, the lowest rail of the line regulation row. Rails below the POR threshold (1.176 to 1.256 V over the corners, row por_falling_threshold) are held in reset by the POR whatever vref does, and the sweeps are plotted there as ngspice returned them.

![vref against rail](datasheet_vref.png)

## Comparator and offset DAC

The offset DAC steers unit currents into the comparator's load. The plot gives the input-referred threshold (tap - vref at which `cmp` switches, hysteresis off) at each of the 32 codes beside the model's fit of one weight a bit. The thresholds were measured on the comparator path with bm_ref extracted, bm_calsw schematic, bm_comp extracted, bm_dac extracted, in the CI run of 2026-12-25 (commit a510979, signoff 1.6c). The fit puts the LSB at 1.70 mV and the whole span at 52.3 mV, and it misses the measured thresholds by 0.35 mV at most.

![DAC transfer](datasheet_dac.png)

## Real-number model

The real-number SystemVerilog model (`model/blurail_monitor.sv`) takes its parameters from block simulations at the corner it runs at, and its falling trip is compared with the transistors' at the same code. The block runs used bm_ref extracted, bm_div schematic, bm_calsw schematic, bm_comp extracted, bm_dac extracted, bm_por schematic, bm_out schematic. The noise figure is an estimate from .noise, since the devices are silent in a transient. Figures printed by the model bench in the CI run of 2026-12-25 (commit a510979, signoff 1.6c):

| Figure | Value | Unit |
|---|---|---|
| Divider code picked at 27 C | 9 |  |
| Falling trip, model | 1.497 | V |
| Falling trip, transistors | 1.496 | V |
| Difference (row model_agreement) | 0.39 | mV |
| Hysteresis, model | 31.09 | mV |
| Hysteresis, transistors | 31.82 | mV |
| DAC LSB, input-referred | 1.696 | mV |
| Largest DAC misfit of the bit-weight fit | 0.355 | mV |
| Raw offset sigma, 20 copies | 1.946 | mV |
| Input-referred noise (estimate from .noise) | 67.9 | uV rms |
| Comparator delay, 50 mV overdrive, rising | 0.344 | us |
| Comparator delay, 50 mV overdrive, falling | 0.342 | us |
| Lowest falling trip of 2000 trimmed parts, 3 temperatures | 1.49 | V |
| Highest falling trip of 2000 trimmed parts, 3 temperatures | 1.528 | V |
| Parts within 1.45 to 1.55 V at one fixed code, 27 C | 97.8 | % |
| Parts within 1.45 to 1.55 V, trimmed, every temperature (row trip_yield) | 100 | % |

## Layout

The three drawn blocks are Magic Tcl scripts in `layout/` that place the kit's device generators and draw their own wiring. The pictures are drawn by `layout/png.py` from the layouts and are not tied to a run. The block notes are in `doc/layout_*.md`.

| bm_ref | bm_comp | bm_dac |
|---|---|---|
| ![bm_ref](layout_bm_ref.png) | ![bm_comp](layout_bm_comp.png) | ![bm_dac](layout_bm_dac.png) |

## Not met and not measured

- Every measured row is met.
- The timing diagram, the reference curves, the trim table and the DAC transfer are at tt only.
- bm_div, bm_calsw, bm_por and bm_out are not drawn, so every whole-circuit figure uses their schematics, and the nets between blocks carry estimated wire loads.
