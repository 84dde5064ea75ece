# Real-number model

`model/blurail_monitor.sv` is one SystemVerilog module for the whole analog part: reference,
divider, calibration switches, comparator with its DAC and hysteresis, POR, ref_ok and the
reset AND. It sits beside `rtl/bm_seq.sv` in place of the transistors, so the sequencer can be
exercised over thousands of parts in seconds. Its parameters are fitted by the `model` bench
(`bench/model_bench.py`) from block simulations at the corner the bench runs at, and the same
bench compares the model with the whole circuit on the falling trip and estimates the trip yield.

## Equations

| Block | Model |
|---|---|
| Reference | vref = VREF_27 + TC1 dT + TC2 dT^2 + LINE (vdd - 1.8), less SAG (HEAD - vdd) below HEAD, zero below REF_START |
| Divider | tap = vdd DIV_RATIO / (1 + DIV_STEP (trim - 8)) |
| Switches | with cal_en high, both comparator inputs see vref |
| Comparator | threshold = OFFSET + sum of W_i (dac_i - mid_i) + CAL_SHIFT while cal_en, + HYST_RISE while cmp is low or - HYST_FALL while it is high once cal_done |
| Comparator delay | one pole, TAU_RISE or TAU_FALL by direction, on the overdrive (tap - vref - threshold) |
| POR | falls at once below POR_FALL, rises POR_DELAY after the rail passes POR_RISE |
| ref_ok | falls REFOK_FILTER after the rail drops below REFOK_FALL, rises REFOK_DELAY after it passes REFOK_RISE |
| Output | rst_n = por_ok & ref_ok & cmp & cal_done |

All thresholds are in volts as tap - vref, so a positive offset asks for a higher rail.

The model has no clock or time step of its own. The rail is piecewise constant between the
testbench's updates, so the pole's crossing time has a closed form. At each input event the
module computes when the filtered overdrive will cross the decision level and schedules the
flip with a number. A later event draws a new number, and a stale flip is dropped when it
matures. POR and ref_ok use the same pattern for their delays. We kept away from `cross`,
`timer` and `transition` style constructs, since the model should mean the same thing in an
analog simulator.

The comparator's input-referred noise enters as the decision level, a fresh Gaussian draw at
every input event (rail step, code change, cal_en or cal_done). It is an estimate: ngspice's
devices are silent in transient, so the number comes from a `.noise` run of the first stage
near balance, integrated to the single pole's noise bandwidth 1/(4 tau). The second stage's
noise, divided by the first stage's gain, is left out because the operating point of the
whole comparator at its threshold does not converge.

Mismatch is drawn once a part from the spreads that the bench measures. The DAC gets a gain
error common to every bit (the pair's gm against the unit current, which also carries vref's
spread) and a unit error that shrinks as the root of each bit's unit count. With `MISMATCH`
off the module is the nominal part, silent. The defaults in the module are the tt fit of one
bench run, named in its header comment, and serve the logic testbench.

## Fits

The `model` bench runs these decks in its own folder, all through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so in `signoff/blurail_monitor.toml` bm_ref, bm_comp and bm_dac are their
extractions and the other blocks their schematics.

| Parameters | Deck | Conditions |
|---|---|---|
| VREF_*, REF_START | `reference` | bm_ref with the DAC as its load, DC sweep of the rail from 1.98 to 0.6 V at -40, 27 and 125 C |
| DIV_RATIO, DIV_STEP | `divider` | sixteen dividers, one per code, operating point at a 1.50 V rail |
| OFFSET, DAC_W0..4, CAL_SHIFT | `transfer` | bm_ref, bm_calsw, bm_comp and bm_dac at a 1.50 V rail, one triangle of the tap about vref per code at 1 mV/us, hysteresis off, threshold taken as the midpoint of the rising and falling trips |
| HYST_*, TAU_* | `hysteresis` | code 16, hysteresis on, one triangle at 0.05 mV/us (near static) and one at the trip bench's slope of tap - vref; the pole is the extra lag over the slope |
| NOISE | `noise` | `.noise` of the first stage's output (the DAC's trim nodes) with KLU off, integrated to 1/(4 tau) |
| POR_*, REFOK_* | `por` | bm_ref and bm_por on one rail: a 10 us ramp, a 1 mV/us fall to 0.9 V, a 1 mV/us rise and a 100 ns step to 1.0 V. Threshold and delay are solved from the slow and fast ramps together, and `REFOK_START` is the fast ramp's ref_ok release after the rail passes `REF_START` |
| *_SIGMA | `mismatch_N_*` | 20 copies, as many as the `cal` bench's samples, each its own deck with the kit's mismatch on and its own fixed seed: a fast pass about the nominal thresholds, then a slow pass through 3 mV about each trip |

The DC sweeps of the comparator path fall back to gmin stepping at every point, about 0.1 s
each, which is why its thresholds come from triangles in transient. One deck of twenty copies
ran for over seven minutes without finishing, against about 80 s for twenty decks of one copy,
because every copy's switching cut the others' time steps. The copies run four at a time, each
in its own files.

The offset spread of these copies (2.26 mV at tt) is not the `cal` bench's (3.03 mV over its
20 samples at tt, row `offset_before_cal`). The copies use other seeds and measure the
comparator path at code 16 with hysteresis off, while the `cal` bench reads the whole
calibration path. Both are quoted where the yield is.

## Agreement and yield

The bench then picks the trim code on the nominal model at 27 C, exactly as the `trip` bench
does on the transistors (a sweep at code 8, then the nearest code to 1.50 V), runs the model's
confirming sweep, and runs the whole circuit at the same code on the same rail. Four
differences are rows at tt, each at most 10 mV or 10 us:

| Row | Figure | Compared |
|---|---|---|
| `model_agreement` | `trip_err_mv` | falling trip at the trimmed code |
| `model_rise_agreement` | `rise_err_mv` | rising trip at the trimmed code, so the hysteresis too |
| `model_code0_agreement`, `model_code15_agreement` | `fall_code0_err_mv`, `fall_code15_err_mv` | falling trip at the divider's end codes, near 1.30 and 1.63 V, each on a sweep of its own |
| `model_release_agreement` | `release_err_us` | reset release after the rail passes 1.62 V on the 10 us power-up ramp |

The three whole-circuit runs go side by side, each in a folder of its own. At code 0 the trip
lies close to ref_ok's, after which the sequencer starts again, so only falling trips are
compared at the end codes.

For `model.yield_pct` (stretch row `trip_yield`), 2000 parts with fixed seeds are trimmed one
by one at 27 C in the same way and then held at that code at -40, 27 and 125 C. A part counts
when its falling trip lies within 1.45 to 1.55 V at all three. The same parts all left at the
nominal part's code give `yield_fixed_code_pct`, which shows what the per-part trim buys. The
comparator's terms are taken at 27 C at every temperature, since each power-up calibrates
again. The drift of the offset after calibration is covered by `make drift` instead.

Figures of one `signoff sim signoff/blurail_monitor.toml model --corner tt` run (2026-12-25,
sources of commit 0811fd1, bm_ref, bm_comp and bm_dac extracted); the README gives the CI run's:

| Figure | Value | Source |
|---|---|---|
| Trim code | 9 | model |
| Falling trip, model / whole circuit | 1.4966 / 1.4962 V | model / extracted and schematic |
| Rising trip, model / whole circuit | 1.5277 / 1.5281 V | model / extracted and schematic |
| Falling trip at code 0, model / whole circuit | 1.2957 / 1.2935 V | model / extracted and schematic |
| Falling trip at code 15, model / whole circuit | 1.6320 / 1.6315 V | model / extracted and schematic |
| Release after 1.62 V, model / whole circuit | 75.5 / 84.6 us (82.5 us with `REFOK_START`, below) | model / extracted and schematic |
| Agreement: falling, rising, code 0, code 15, release | 0.39, 0.34, 2.15, 0.54 mV, 9.11 us (2.11 us) | model against transistors |
| Hysteresis at the rail, model / whole circuit | 31.1 / 31.8 mV | model / extracted and schematic |
| Worst misfit of the divider equation | under 0.001 % | schematic bm_div |
| Worst misfit of the binary DAC | 0.36 mV | extracted bm_ref, bm_comp, bm_dac |
| DAC span, code 31 / code 0 against 16 | +25.2 / -27.4 mV | extracted |
| Mean LSB | 1.70 mV | extracted |
| Input-referred noise (estimate) | 68 uV rms | extracted, `.noise` |
| vref spread | 9.5 mV (1.2 %) | 20 copies |
| Raw offset spread | 2.26 mV | 20 copies |
| DAC gain / unit spread | 7.8 % / 1.9 % | 20 copies |
| Falling trip of 2000 trimmed parts, -40 to 125 C | 1.489 to 1.527 V | model |
| Trip yield, trimmed | 100 % | model |
| Trip yield at one code for all parts, 27 C | 98.8 % | model |

The release was the loosest of the five. In the run above the model released 9.1 us early.
The whole circuit's ref_ok rises 45.7 us into the power-up (a probe of the same deck), and the
block deck's at 43.8 us, while the model's rose 30.0 us after the rail passed ref_ok's
threshold. The fit takes that delay from the slow ramp, because on the 10 us ramp the threshold
and delay solve to a release below the assertion: there the loop is still starting when the
rail passes the threshold. The model now also holds ref_ok until `REFOK_START` after the rail
passes `REF_START`, the fast ramp's release counted from the loop's start (39.5 us at tt).
A second run on the sources of commit 68841b1 gave a release of 82.5 us against 84.6 us (2.11 us), and every
other figure above unchanged. The 2 us left are the loads of the whole circuit on the loop.

The reference's spread (1.2 % of vref, about 18 mV at the rail) is what the per-part trim is
for. Left at one code, parts spread with a sigma of 18.9 mV at 27 C and 24 of the 2000 fall
outside the window. Trimmed, they spread by 6.5 to 6.7 mV at each temperature, and the mean
moves from 1.504 V at 27 C to 1.507 V at -40 C and 1.512 V at 125 C (read from the same run's
`model.json`).

## Run time

An earlier run with twelve copies and one whole-circuit run (commit 1e1fa39) took 4.3 minutes
on one core: about 25 s for the reference sweeps, 25 s for the other block decks, 85 s for the
twelve mismatch copies, 40 s for the whole circuit and 80 s for Icarus (one compile of 2000
parts, a trim sweep and four trip sweeps). The run of commit 0811fd1 was not timed alone. The population's rail
moves in 2 us steps, 2 mV on the confirming fall, so its trips read up to 2 mV low, while the
nominal part's runs use 100 ns steps.

## Problems met

**Stale defaults put the search one code low.** The first defaults of the model had the
half-LSB shift with the wrong sign. The logic testbench around the model found every part one
code below the ideal one. The fit gives the shift as measured (-0.81 mV at tt, so the shift
lowers the threshold), and the defaults are now the fitted values.

**The first agreement was exact to 10 uV.** One run gave 1.49624 V on both sides, which looked
like a leak of the transistor result into the model. It was not. The model runs before the
whole circuit, and with the code thresholds taken from wider triangles the next run gave a
difference of 0.39 mV.

**A stronger DAC left the bench without a figure.** With the unit resistor halved (the planted
fault below), code 0 moved to -61 mV, outside the fixed +-45 mV triangles, and the bench stopped
rather than report the span. Each code's window now reaches two and a half times its designed
place.

## Planted fault

`tests/faults/dac_unit_resistor.patch` draws the DAC's unit resistor string with segments of
l = 51 instead of 102, in the layout script and the schematic, so the unit current and the LSB
double. The fault is aimed at the `dac_lsb` row, whose figure comes from the same code triangles
that the model's fit uses (bench `dac_codes`, `bench/model_bench.py --codes`, which runs only that
deck); the calibration rows were not run with it. On a scratch copy with the patch (the same bench at tt, sources of commit 1e1fa39)
the mean LSB read 3.72 mV against the 2 mV of `dac_lsb`, and the spans +54.5 / -60.9 mV.

**A copy's hysteresis trip outside the coarse window.** The coarse pass reached 12 mV beyond
each nominal trip, five sigmas of the 2.4 mV offset the first comparator had. After bm_comp was
redrawn, one copy's falling trip with hysteresis lay 20.4 mV below the nominal threshold, at the
window's very end, and the CI run of commit edf9367 stopped the bench there. The window is now
16 mV, five sigmas of the 3.2 mV that the `cal` bench gives at tt. A run on commit 8eadfde
(`signoff sim ... model --corner tt`) met every model row: 0.42, 0.58, 1.21 and 0.80 mV on the
trips and 1.11 us on the release. The CI run of commit 2651a91 then stopped on the planted
`dac_unit_resistor.patch`, whose doubled unit current widens the copies' spread, so the row it
guards gave no value instead of a miss. A copy whose trips lie beyond the window now gets the
coarse pass again at twice and then four times the width, and the bench prints how many copies
needed it (`coarse_widened`). With the patch on a copy of commit d4e023e, two copies were
widened and `dac_lsb` read 3.705 mV, missed.

## Rows shown to fail

Each row of the model bench was run once with its mechanism removed, by a patch on a scratch
copy, with `signoff sim signoff/blurail_monitor.toml model --corner tt`, on the sources of commit
1e1fa39 for the first patch and 9ebe3e1 for the others (the same bench and model). The CI run of
commit a510979 caught the first one as a planted fault too.

| Patch (`tests/faults/`) | What it removes | Row | Figure |
|---|---|---|---|
| `dac_unit_resistor.patch` (a `[[fault]]` in CI) | half the unit resistor, so twice the LSB | `dac_lsb` | 3.72 mV, missed |
| `dac_long_resistor.patch` | twice the unit resistor, so half the span | `dac_span_high`, `dac_span_low` | +12.6 / -13.8 mV, missed |
| `model_no_hysteresis.patch` | the hysteresis term of the model's threshold | `model_agreement` | 14.6 mV, missed |
| `model_no_hysteresis.patch`, again on commit 0811fd1 | the same | `model_agreement`, `model_rise_agreement`, `model_code0_agreement`, `model_code15_agreement` | 14.59, 15.67, 14.44 and 16.02 mV, each missed; `model_release_agreement` met at 9.11 us |

With the hysteresis left out, `trip_yield` still read 100 %, because each part is trimmed on the
model itself. The yield row therefore shows the spread of trimmed parts about their own model,
and `model_agreement` is the row that ties the model to the transistors.

**An agreement too close for the unit check.** With the macro extracted, the model's rising trip
met the transistors' within 0.13 mV at tt (`signoff sim signoff/blurail_monitor.toml model
--corner tt`, sources of commit a20aca1). signoff read a figure that far under its 10 mV limit
as one printed without its unit's prefix and left the row unmeasured. The figures are in mV and
us as printed, so the model bench's `as_printed` now lists every agreement figure, not only
the falling trip's.
