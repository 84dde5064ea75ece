# Whole circuit

The top `ip/blurail_monitor.spice` joins the seven blocks and brings the sequencer's pins out.
The benches wrap it in `bench/whole.spice`, which adds the sequencer through d_cosim
(`bench/seq_cosim.spice`) and loads `rst_n` with a kit buffer and 50 fF of wire. The clock is a
kit buffer on the rail, driven through 1 kohm. Most benches stop it once calibration is due to be
over; `recover`, `search_dip`, `pause` and `slow_ramp` keep it running. The trim pins are tied
to the rail or to ground through 1 kohm at the code that the trip bench picks for the corner
(`bench_trim` in `bench/whole.spice`). Every figure below is from the schematic, from
`signoff sim` runs of 2026-12-25 named with each table, on the sources of commit c3b1d12. Those
sources predate the comparator's resized hysteresis path and the drawn blocks. The README's
results give the same rows on the present sources, with bm_ref, bm_comp and bm_dac extracted.

With bm_ref, bm_comp and bm_dac extracted, the CI run of 2026-12-25 on commit 5a3a039
picked codes 9, 8 and 10 and gave falling trips of 1.4962, 1.4973 and 1.5264 V with 31.8, 35.5
and 29.6 mV of hysteresis at tt, ss_cold and ff_hot. `bench/whole.spice` ties the trim pins to
those codes.

## Trim and trip

The trip bench picks the divider code at 27 C from one run at mid code and then confirms it at
the corner's temperature. The target is 1.50 V at 27 C for every corner. Trips are taken from
`rst_n`. Run: `signoff sim signoff/blurail_monitor.toml trip --corner tt,ss_cold,ff_hot`.

| Corner | Falling trip at code 8, 27 C | Code | Falling trip | Rising trip |
|---|---|---|---|---|
| tt | 1.4671 V | 10 | 1.5129 V | 1.5535 V |
| ss_cold | 1.4918 V | 8 | 1.4973 V | 1.5406 V |
| ff_hot | 1.4548 V | 10 | 1.5126 V | 1.5522 V |

The trim steps are 1/69 of the code 8 trip, so a step moves the trip by about 22 mV and the
quantisation leaves up to 11 mV. The `trim` bench calibrates once and then falls through the
trip at codes 15, 8 and 0 in turn (4 mV/us, trips from `cmp`, since the code 0 trip lies next
to ref_ok's at ss_cold). Run: `signoff sim ... trim` at the three corners.

| Corner | Code 15 | Code 8 | Code 0 | Span |
|---|---|---|---|---|
| tt | 1.6222 V | 1.4656 V | 1.2863 V | +10.69 % / -12.23 % |
| ss_cold | 1.6553 V | 1.4952 V | 1.3080 V | +10.71 % / -12.51 % |
| ff_hot | 1.6220 V | 1.4659 V | 1.2879 V | +10.66 % / -12.14 % |

## Falling rail and the reference's margin

The `pause` bench goes on after its calibrated power-up. With the clock stopped, the rail steps
to 1.50 V and falls at 1 mV/us to 1.05 V, slowly enough that vref follows its static curve. The
bench prints the rail at which reset asserts, ref_ok falls and por_ok falls, and vref minus the
tap from the assertion to por_ok's fall. ref_ok's trip is quoted here once, from this bench, and
the other files refer to this table. Figures are from the CI run of 2026-12-26 on commit
c6c66a8, with bm_ref, bm_comp and bm_dac extracted and the other blocks from their schematics.

| Corner | Reset asserts | ref_ok falls | vref at ref_ok's fall, below its value at 1.8 V | por_ok falls | Least vref - tap | vref - tap at por_ok's fall |
|---|---|---|---|---|---|---|
| tt | 1.4982 V | 1.2152 V | 2.17 % | 1.2226 V | 9.25 mV | 142.6 mV |
| ss_cold | 1.4980 V | 1.2989 V | 1.93 % | 1.2587 V | 10.21 mV | 123.3 mV |
| ff_hot | 1.4989 V | 1.1056 V | 2.56 % | 1.1791 V | 19.41 mV | 176.3 mV |

Over the 8 mismatch samples at ss_cold the least was 6.99 to 22.76 mV and the margin at
por_ok's fall 112.8 to 140.0 mV, with ref_ok falling at 1.2915 to 1.3164 V and por_ok at
1.2439 to 1.2765 V, so ref_ok fell first in every sample.

At ff_hot the falling trip (1.528 V) lies above 1.50 V, so reset asserts during the step and
the window starts about 29 mV below the trip. vref minus the tap is least just after the
assertion at every corner. There it is the comparator's input threshold on the falling side,
about half the input hysteresis plus the calibrated residual, and it moves with the
comparator's bias, which the reference supplies. As the rail falls, the tap falls with it
(0.53 V/V), while vref ends only 2.1 to 2.5 % below its value at 1.8 V at por_ok's fall. So the
margin grows to 123 to 176 mV there. The reference keeps its headroom down to the POR at every
corner, and row `starve_margin` (with `starve_margin_mismatch` over 8 samples at ss_cold)
holds the least above 5 mV.

ref_ok falls 40 mV above por_ok at ss_cold, and 7 mV and 74 mV below it at tt and ff_hot. So the
1.28 V dips of `events` and `search_dip` at ss_cold take ref_ok low with por_ok high while vref
stays within 2.5 % of its value at 1.8 V. There `cmp` reads the rail correctly and
holds reset, and ref_ok restarts a running search (row `dip_search_restart`).

Since the least lies near the assertion, the row fails outright only when the reference
starves steeply enough above por_ok's fall to take 15 % or more off vref. A milder loss of
headroom shows as a lower margin at por_ok's fall and, through the comparator's bias, as a
smaller least. The runs with less headroom are in the review table (R38).

## Recovery

`recover` runs with the clock going. A brown-out to 1.40 V for 10 us asserts reset, and reset
comes back 0.16 to 0.19 us after the rail returns, with no new search (cal_en stayed below
0.11 mV). A 20 us dip to 0.8 V holds reset, runs a new search and releases 75.8 to 85.8 us after
the rail is back at 1.62 V. `search_dip` dips the rail for 10 us into a running search. At
ss_cold (1.28 V) ref_ok restarts the search, at tt and ff_hot (1.10 V) the POR does. In runs on
the sources of commit 8eadfde with the redrawn blocks (`signoff sim ... search_dip`), ref_ok
fell 5.8, 3.6 and 4.6 us into the dip at ss_cold, tt and ff_hot
(`okfall_us`), and reset was released 82.3, 79.2 and 74.2 us after the rail was back.

## Slow ramps

Before the hysteresis was armed low, a rail rising at 0.18 V/ms through the band let reset go
inside it. The uncalibrated comparator, with hysteresis off, goes high near the middle of the
band, calibration then ends with the rail still in the band, and `cal_done` switched the
hysteresis on in the state that holds `cmp` high. The sequencer now puts the DAC at code 31 while
`cal_done` rises. Code 31 moves the input trip up by the whole positive half of the DAC range, so
`cmp` reads low anywhere inside the band and the hysteresis comes on in the low state. Two clocks
later the found code returns, and `cmp` rises only at the rising trip. On a rail well above the
band nothing changes, since `cmp` stays high through code 31.

`slow_ramp` rises at 0.18 V/ms from 1.47 V, then falls through the trip and rises again to
measure the trips of the same part.

| Run | Calibration ends at | First release at | Rising trip | Margin |
|---|---|---|---|---|
| tt | 1.5383 V | 1.5531 V | 1.5543 V | -1.2 mV |
| ss_cold | 1.5242 V | 1.5399 V | 1.5412 V | -1.3 mV |
| tt, `seq_no_arm.patch` on a copy | 1.5381 V | 1.5381 V | 1.5543 V | -16.2 mV |

The small negative margin is the comparator's delay at 0.18 V/ms against 2 mV/us on the
measuring sweep.

## Temperature after calibration

The offset code is found at power-up and then held, so a part that warms up or cools down after
calibration keeps the part of its offset that moved with temperature. `bench/cal_drift.py`
first picks the sample's divider code at 27 C as the trip bench does, since the trim is made
once per part at test. It then calibrates the whole circuit at the corner's temperature, reads
the offset code, and holds that code with a stand-in sequencer (`bench/seq_hold.sv`) while the
rail falls through the trip at the other end of the range. The runs use the same netlist, so
each mismatch sample draws the same devices in each. Run: `make drift`, that is `signoff sim
bench/extra.toml cal_drift --corner ss_cold,ff_hot --samples 8`, on the schematic, on
2026-12-25 with the sources of the commit that adds this text.

| Corner | Calibrated at | Held at | Divider codes | Offset codes found | Falling trip | Rising trip |
|---|---|---|---|---|---|---|
| ss, 1.62 V | -40 C | 125 C | 7 to 9 | 14 to 19 | 1.4920 to 1.5151 V | 1.5244 to 1.5449 V |
| ff, 1.98 V | 125 C | -40 C | 8 to 10 | 15 to 19 | 1.4839 to 1.5082 V | 1.5157 to 1.5423 V |

Every sample stays within 1.45 to 1.55 V (row `trip_after_temperature_change`), with 34 mV to
spare at the low end, so the comparator was not changed for it. The falling trip spreads with a
sigma of 8 to 9 mV over the samples.

Two earlier runs held the corner's code for every sample instead. On the sources of commit
c3b1d12 (codes 8 at ss and 10 at ff) they gave 1.4626 to 1.5324 V and 1.4543 to 1.5329 V. With
the drawn blocks' code 9 at ss and the comparator's hysteresis path resized (commit 168358a),
one ss sample reached 1.5532 V, outside the row. Most of that spread was the trip's own
mismatch at a fixed code (sigma 17 to 25 mV), which the trim at test takes out.

## Observations

On the 1.35 V pause `cmp` rose to the rail while the reference started, at ss_cold and at ff_hot
(`pause_cmp_max_v` of 1.35 and 1.37 V). Only ref_ok keeps the sequencer from starting its search
there.

Through the 100 ns step from 1.8 to 1.40 V vref dips before the comparator decides. The lowest
vref was 0.7524 V at tt, 0.7699 V at ss_cold and 0.7499 V at ff_hot. At the trimmed codes the tap
settles at 0.727 V (code 10) and 0.747 V (code 8), but it lags the rail by the divider's own time
constant, so the dip of vref is over before the tap has come down. From 1 us after assertion
vref stayed at least 59 mV (ss_cold) and 65 mV (ff_hot) above the tap (`sim`, `vref_margin_mv`).
The 3 mV quoted for the first circuit set the lowest vref against the settled tap at mid code.

## Problems met

**Release at 98.5 us with a 24-clock wait.** See `notes_div_out_seq.md`. The wait for cmp is
now 8 clocks, because the delayed release of ref_ok already covers the reference's settling.

**The tap ratio had to follow vref.** The divider was first sized for a reference of 0.89 V, the
zero-TC Vgs of a bare diode. The reference came out at 0.80 V, so the tap ratio at code 8 is
now 0.5333.

**The trim search ran at the corner's temperature.** The trip bench wrote `.option temp=27` after
the corner's header, which holds `.temp`, and ngspice keeps `.temp` in that case. A one-resistor
deck confirmed it. The search therefore ran at -40 C and 125 C at the extreme corners. The bench
now writes `.temp`, the last of which wins. The codes came out the same (10, 8 and 10).

**d_cosim stopped on "time reversal".** `recover` failed at 163.6 us, 2.6 us into the dip to
0.8 V with the clock running, when the POR cleared the sequencer. d_cosim cut the time step back
to the new output, ngspice then retried at an earlier time, and the Icarus shim refused to go
back. A smaller time step (20 ns) failed the same way. With the sequencer's outputs delayed by
100 ns, which is the largest step of most benches, d_cosim passes each output on without cutting
the step, and every bench runs through.

**A dip that ref_ok only just saw.** `search_dip` first dipped to 1.28 V for 4.5 us. At
ss_cold that rail lies only a little below ref_ok's trip (table above), and at so small an
overdrive ref_ok took 5.4 us to fall (bm_ref before its redraw) and 5.8 us after it. The earlier block still restarted the
search, because its fall, once begun, ran on after the rail was back. After the redraw it did
not, and the CI run of commit edf9367 missed `dip_search_restart` at ss_cold with no figure.
The dip now lasts 10 us and the bench prints `okfall_us`, so the margin can be seen.

**The trim span fell short of +10 %.** The steps were 1/75 of the trip, so code 15 reached only
+9.8 % (+9.82 % in `trim` at tt with `div_short_span.patch`). They are now 1/69.
