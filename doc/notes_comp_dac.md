# Comparator, trim DAC and calibration switches

## Comparator (bm_comp)

The first stage is an nfet_01v8_lvt pair (10/2 a side, 20 um2, two fingers) on a 1 uA tail made
of two 2/4 copies of `nbias`. Its loads are pfet_01v8_lvt diodes (8/4 in four fingers) on `trim_l` and `trim_r`,
so both load nodes stay low-impedance, and the DAC and the hysteresis act on them as currents.
The first stage has a gain near one. It never saturates hard, which is what makes overload
recovery quick.

The second stage compares the two load currents. Full-size copies of the loads (8/4 in four
fingers) feed an nfet mirror (4/8 in four fingers) whose output `out2` falls when `inp` rises
above `inn`. Three inverters follow,
the first one long (0.42/4 lvt) to limit the crowbar current while `out2` sits near the trip, so
`cmp` is a rail-level signal that is high when `inp > inn`.

A current sunk from `trim_l` acts like a higher `inp`, and one sunk from `trim_r` like a higher
`inn`. The input-referred size of a current I is I/gm of the pair. The pair runs in weak
inversion, where gm is its current over n kT/q. With a constant-gm reference the tail current
scales as T/R, so gm scales as 1/R. Every correction current is therefore made as vref/R with
a res_high_po, and the ratio of two resistors of the same kind is left.

For hysteresis, a small error amplifier forces `inn` across 2.27 Mohm of res_high_po_0p35
(xrh1 to xrh30, 75 um each) through four pfet units, which gives 0.35 uA at tt. Note that `inn`
is vref in every mode of bm_calsw, so the block needs no vref pin. Two more units feed a diode
of two nfet units, and a single nfet unit sinks a quarter of the source current, 95 nA at tt
(88 nA at ss_cold, 103 nA at ff_hot). All of these units are 2/20. The sink is steered to
`trim_l` while `cmp` is high and to `trim_r` while it is low, which is positive feedback of
twice I/gm. While `hyst_en` is low the sink is dumped to vdd and both load nodes see nothing of
it. The result is about 18 mV at the input, or 34 mV at the rail with the divider ratio of 0.534
that a vref of 0.80 V needs.

Without bias every node of the comparator floats, and the DAC and hysteresis loops (whose error
amplifiers are off) may still sink current from the load nodes. A bias detect therefore watches
`nbias` itself. A 0.5/4 copy of `nbias`, mirrored 1:2, holds `bias_ok` high against a native
nfet_03v3_nvt whose gate is at vss and whose source sits on an lvt diode. That native device sinks
from 20 pA at ss_cold to 70 nA at ff_hot. Without bias it pulls `bias_ok` low, and `xhold` pulls
`out2` to the rail, so `cmp` is low. Note that this is a static guarantee. At ss_cold the native
device needs milliseconds to discharge `bias_ok` after a sudden loss of bias, so a dynamic loss
of bias must be covered by `ref_ok`.

### Hysteresis over mismatch

The hysteresis must stay within 20 to 50 mV at the rail in every mismatch sample, not only at
nominal. With the first sizing (1.8 Mohm, 2/8 units, one copy unit into a one-unit diode) it sat
high and wide, and at ss_cold the worst sample reached 54 mV at the rail. The spread came mostly
from the current mirrors of the hysteresis path. The kit gives pfet_01v8_lvt a Vt mismatch of
13.9 mV um (nfet_01v8_lvt 5.5 mV um), and at 2/8 and 110 nA the units ran near weak inversion,
so we estimate about 6 % of current error for each pfet unit. We made every unit 2/20, which
moves them towards strong inversion and gives them 2.5 times the gate area, and we copy two
units into a two-unit diode. With the gm/Id of the operating point at ss_cold (10.9 /V for the
pfets, 19.7 /V for the nfets) the sink's error comes to about 2 % from each side. The resistor went from 6 segments of 300 um to
30 of 75 um (2.27 Mohm), which takes the centre down by about a fifth. The long units put about
2 pF on `hgate`, which took the loop's phase margin at ff_hot from 66 to 50 degrees (`vi_loop`),
so the Miller capacitor went from 0.29 to 1.35 pF (26 by 26 um). That gives 72, 79 and 63
degrees at tt, ss_cold and ff_hot, with a unity-gain frequency of 47 to 94 kHz, still fast
next to the 100 us that calibration takes. Longer error-amplifier loads (2/8) would have cut
its offset but cost another 4 to 6 degrees, so they stay 2/2.

What is left is mostly the bias. gm follows the tail current, and the tail copies bm_ref's 2/4
nbias diode, whose own mismatch, with that of the beta-multiplier behind it, we estimate to move
the tail by 6 to 7 % per sample. Those devices are bm_ref's. We tried a 4/8 tail (two copies of
the same W/L). At ss_cold its spread was 9.4 % of the mean over the first 8 samples, against
9.9 % over 20 samples without it, and it lowered the hysteresis by about a fifth because the longer copies carry more
current, so the tail stays 2/4, drawn as the diode it copies. The steering switches carry the sink current as
cascodes and set none of it, so they were left at 1/0.5.

The figures below are the calibrated input hysteresis `hyst_in_mv` of the `cal` bench over its
20 fixed-seed mismatch samples (schematic), each from a run of
`signoff sim signoff/blurail_monitor.toml cal --corner CORNER --samples 20 -j 2`. The rail
figure is the input figure over 0.534.

| Corner | Before: input (mV) | Before: rail (mV) | After: input (mV) | After: rail (mV) | Sigma before / after (mV) |
|---|---|---|---|---|---|
| tt | 17.6 to 25.5, mean 20.6 | 32.9 to 47.7 | 13.3 to 19.0, mean 16.2 | 24.9 to 35.6 | 2.04 / 1.38 |
| ss_cold | 18.4 to 29.0, mean 22.4 | 34.4 to 54.3 | 13.8 to 21.6, mean 17.7 | 25.8 to 40.5 | 2.75 / 1.90 |
| ff_hot | 17.5 to 23.1, mean 19.6 | 32.7 to 43.2 | 13.3 to 17.4, mean 15.4 | 24.9 to 32.6 | 1.48 / 1.01 |

"Before" is commit 055003b, "after" the sizes above. The same runs gave a calibrated offset of
-1.40 to +1.49 mV after the change (ss_cold, the widest), inside the +-2 mV row. The trip bench,
which measures at the rail on a 1 mV/us ramp around the trimmed trip, reads higher than the
static figure. On the extracted layout it gives 36.3 mV at tt and 39.0 mV at ss_cold (runs of
`signoff sim signoff/bm_comp.toml trip`). Part of the difference is the comparator's delay on
both edges of the slow ramp, and part is the tap ratio at the trimmed code (0.520 at code 10
rather than 0.534). We have not separated the two.

## Trim DAC (bm_dac)

The DAC has the same kind of vref-to-current loop as the hysteresis. It forces `vref` across
3.1 Mohm (30 segments of res_high_po_0p35, l = 102) through four 2/8 pfet units, about 0.26 uA.
One unit copies into a diode of seven nfet_01v8 units, so each unit sink carries about 10 nA
at tt. A unit is two 2/8 halves in parallel (32 um2 together), so that the layout can place the
halves of every unit at mirror positions through the array's centre (`doc/layout_bm_dac.md`).
The binary array holds 1, 2, 4, 8 and 16 units for `dac0` to `dac4`. Each group goes through
an lvt switch to `trim_r` when its bit is set and to `trim_l` when it is clear. A zero unit
always sinks from `trim_l`, so code 16 is balanced. A half-LSB unit sinks from `trim_l` while
`cal_en` is high and is dumped to vdd otherwise. `ip/gen_bm_dac.py` types out the netlist. The
subcircuit has no wire-estimate capacitors, since the block is drawn (`doc/layout_bm_dac.md`).

The LSB at the input is 2 Iunit/gm. Raising the code moves current from `trim_l` to `trim_r`,
which lowers the comparator's effective `inp - inn`, so the trip of `inp` rises by one LSB a
code. With both inputs at vref, code 31 drives `cmp` low and code 0 drives it high. While
`cal_en` is high the trip is half an LSB lower, so the search ends at most half an LSB from
zero once `cal_en` falls.

The unit sinks are weak-inversion nfet_01v8 of 32 um2, first as one 4/8 device and now as two
2/8 halves at the same current density. The first units were 1/8
(8 um2), whose step errors reached 0.36 LSB over 20 samples at tt. Four times the gate area at
the same current density brings that to 0.26 LSB. The resistor is 8 % shorter than the first
3.3 Mohm, so the unit current and the LSB are 8 % larger, which lifts the lowest positive span
over the samples from 19.9 to 21.4 mV at tt and from 20.0 to 21.5 mV at ff_hot.

The LSB cannot grow much more. It spreads by a factor of 1.5 to 1.9 over the samples, mostly
through the comparator's gm (the DAC's own step current spreads by only 3 to 4 % sigma), and
the calibrated offset can reach about 0.7 LSB of the sample. Two to six samples at ss_cold on the
schematic with `bench/cal.sp` (runs `build/cal_*_ss`) gave calibrated offsets of up to 1.84 mV
with a 3.0 Mohm resistor, against up to 0.98 mV for the first design and 1.56 mV for 4/8 units on
3.3 Mohm. The unit size made no clear difference there (1/8 units on 3.3 Mohm gave 1.37 mV in the
same sample), since each variant draws its own DAC mismatch.

Note that the gate node `ngate` now carries about 40 units of 32 um2 (80 halves) against a
diode of 65 nA, so it settles with a time constant near 3 us at ss_cold. Only power-up moves it, and the search
starts well after that.

Both vref-to-current loops are two-stage Miller loops (error amplifier, pfet source into the
resistor) with MIM capacitors of 1.35 pF (bm_comp) and 0.65 pF (bm_dac) from the pfet gate to
the resistor node.

### DAC steps over mismatch

`bench/dac_steps.sp` (in `bench/extra.toml`, outside CI) runs bm_dac with bm_comp, bm_calsw and
bm_ref in one 364 us transient of about 6 s. The code counts from 0 to 31 in 4 us slots, then
code 16 with `cal_en`, and each slot's differential current is averaged through ammeters between
the DAC and the comparator's load nodes. That gives the step errors (`dnl_max_lsb`, against the
average step) and the half-LSB shift. The spans are the shifts of the comparator's trip at codes 0
and 31 against code 16 (`span_neg_mv`, `span_pos_mv`), taken on 1 mV/us ramps with hysteresis off.
The transient uses gear integration, because trapezoidal ringing in the ammeter currents gave
false steps of more than a LSB. A first version with one operating point a code hung at ss_cold,
where one operating point failed and fell back to a transient one.

The figures below are schematic, from `signoff sim bench/extra.toml dac_steps --corner C
--samples 20 --out build/steps_C` at each corner on 2026-12-25, with the comparator's full-size
second-stage copies (see Problems met). The raw offset sigma is that of the code-16 trip in the
same samples.

| Figure (20 samples) | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest step error (LSB) | 0.18 | 0.27 | 0.13 |
| LSB (mV) | 1.43 to 2.07 | 1.51 to 2.46 | 1.42 to 1.86 |
| span at code 31 against code 16 (mV) | +21.3 to +31.1 | +22.3 to +37.6 | +21.1 to +28.0 |
| span at code 0 against code 16 (mV) | -23.1 to -33.0 | -24.4 to -39.5 | -22.7 to -29.7 |
| shift while `cal_en` is high (LSB) | -0.51 to -0.49 | -0.51 to -0.49 | -0.51 to -0.50 |
| code-16 trip, sigma (mV) | 2.75 | 3.19 | 2.45 |
| five sigma (mV) | 13.8 | 16.0 | 12.3 |

The step errors meet the 0.5 LSB aim at every corner, and every span is above 20 mV and above
five sigma of the raw offset. The tightest case is still the positive span at ss_cold, 22.3 mV
against 16.0 mV.

We first ran the bench with an earlier comparator (2/8 hysteresis units on 1.8 Mohm, half-size
second-stage copies, runs `build/steps_l102_C`). With the same resistor it gave a lowest positive span of +21.4, +22.2 and
+21.5 mV, step errors up to 0.26, 0.27 and 0.23 LSB and a code-16 sigma of 3.85, 4.48 and
3.27 mV at tt, ss_cold and ff_hot. At ss_cold that made five sigma 22.4 mV, so the span was
0.2 mV short. With the resized hysteresis path (and still half-size copies) the spans were about the same
and the sigma was 3.34, 3.89 and 2.94 mV, so we kept l = 102 and made no further resistor
change. bm_dac itself did not
change, yet its step errors moved too. We take it that the same seeds now draw other mismatch
values because the netlist holds other devices, and part of the change in sigma is likely the
same effect. With 20 samples a sigma is known to about 16 %. The sigma came out lower
again with the full-size copies, which have twice the gate area, and the margin at ss_cold grew
to about 40 %.

### Unit current spread, third attempt

The spread of the unit current (`lsb_na` of `dac_steps`) was 2.8, 3.4 and 2.4 % sigma over
the mean at tt, ss_cold and ff_hot with the 4/8 units. A probe deck of bm_dac alone with an
ideal `vref` (scratch, not in the configuration) showed where it comes from at tt. The single
2/8 pfet copy against the four 2/8 sources spread by 3.6 %, the diode of seven units against
the average unit by 0.9 %, and the loop current by 0.8 %. The units themselves were not the
main term, so we worked on the mirror. The trial version makes every source and copy a stack
of eight pfet_01v8_lvt 1/8 in series, which runs in moderate inversion at a lower gm/Id (Vsg
0.89 V at tt against 0.53 V). Two copies feed a diode of fourteen units, the units are 8/8
(64 um2), and the error amplifier's pair and loads are 4/4. The resistor and the LSB are
unchanged (1.71 mV on average at tt).

The stacks put 384 um2 of gate on `pgate`, and the loop needed work. With the old 0.5/8 tail
it was not settled at the first slot at ss_cold (step errors up to 6 LSB), and with a 1/8 tail
it oscillated slowly at ff_hot (up to 0.98 LSB). A 0.75/8 tail still left two samples of 20 at
0.37 and 0.53 LSB there, and a 30 x 30 um Miller capacitor in place of 22 x 22 made it
1.47 LSB. We take it that the stack's low gm brings the right-half-plane zero of the Miller
capacitor down near the crossover, since a nulling resistor cured it. Five res_high_po_0p35
segments (l = 102, about 0.5 Mohm) now sit in series with the 22 x 22 um capacitor, on the
0.75/8 tail. At ss_cold the unit current then moves by 0.1 % between a 1.62 and a 1.40 V rail.

The figures are schematic, 20 samples a corner, from `signoff sim bench/extra.toml dac_steps
--corner C --samples 20 -j 2` with the trial netlist in place of `ip/bm_dac.spice` (runs
`build/steps_a12_C`) and with the present one (runs `build/steps_base_C`).

| Figure (20 samples, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit current spread, present block (%) | 2.79 | 3.44 | 2.38 |
| unit current spread, trial (%) | 1.44 | 1.49 | 1.45 |
| `vref` spread in the same samples (%) | 1.42 | 1.37 | 1.43 |
| unit current over `vref`, trial (%) | 0.62 | 0.78 | 0.51 |
| largest step error, trial (LSB) | 0.13 | 0.13 | 0.12 |
| LSB, trial (mV) | 1.45 to 1.97 | 1.52 to 2.30 | 1.43 to 1.79 |
| span at code 31 / code 0, trial, lowest (mV) | +21.6 / -23.3 | +22.6 / -24.4 | +21.4 / -23.0 |

The target of 1 % is not reached. The trial gives 1.44 to 1.49 %. The unit current is vref/R,
so it carries the spread of bm_ref's `vref` in full (a correlation of 0.85 to 0.94 with the
trial). The DAC's own part, the unit current over `vref`, is now 0.5 to 0.8 %, but the figure
as measured cannot fall below about 1.4 % until `vref` spreads less. The trial costs about 95
nA more at every corner (0.39 to 0.48 uA at tt for the loop, copies and error amplifier, in the
probe) and about 2,100 um2 more gate area, mostly the units (1,280 to 3,010 um2) and the stacks
(80 to 384 um2). We estimate about a quarter more block area from the present pitches. It was
not drawn, so bm_dac and its layout are unchanged.

### Calibrated offset with bm_dac drawn

`bench/cal_block.sp` is the `cal` bench of `signoff/bm_dac.toml` and `signoff/bm_calsw.toml`. It is
`bench/cal.sp` with one listed cell (bm_dac or bm_calsw), the other blocks of the comparator path
included as schematics, the raw sweep at 2 mV/us, the calibrated sweep at 1 mV/us and the
sequencer released at 70 us instead of 86 us. A run without `cal_done` prints no calibrated
figure.

The figures below are from the extracted bm_dac, 20 samples at each corner, from
`signoff run signoff/bm_dac.toml -j 3 --out build/signoff_bm_dac` (SIGNOFF PASS), with the
half-size second-stage copies of the comparator. The README's results give the row on the
present sources. The first
row is the locked row. The others are the same runs' `offset_raw_mv` and `hyst_in_mv`, and the
sigma is the sample standard deviation of `offset_raw_mv` over the 20 runs.

| Figure (20 samples, extracted bm_dac) | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset after calibration (mV) | -0.58 to +1.27 | -1.49 to +1.38 | -0.43 to +0.98 |
| offset before calibration (mV) | -7.55 to +3.95 | -6.64 to +6.17 | -6.33 to +4.86 |
| offset before calibration, sigma (mV) | 3.32 | 3.63 | 2.98 |
| input hysteresis after calibration (mV) | 14.2 to 19.3 | 15.0 to 22.0 | 13.8 to 17.6 |

The worst calibrated offset is -1.49 mV (ss_cold, sample 16), 0.51 mV inside the +-2 mV row.
The raw offset of this bench gives five sigma of 16.6, 18.2 and 14.9 mV, below the lowest
positive span of `dac_steps` at every corner, so both estimates of sigma agree that the span
is wide enough.

With the 3.3 Mohm resistor the same bench on the extracted block gave -1.24 to +1.23 mV (tt),
-0.94 to +1.11 mV (ss_cold) and -0.58 to +1.01 mV (ff_hot) after calibration (`signoff sim
signoff/bm_dac.toml cal`, runs `build/sim_dac*`), at about 42 s of CPU a run at tt.

With every unit split into two 2/8 halves for the point-symmetric array (commit c2fbda5), the
locked row gave -0.80 to +1.09 mV (tt), -0.76 to +1.51 mV (ss_cold) and -0.63 to +1.10 mV (ff_hot)
on the extracted bm_dac (`signoff run signoff/bm_dac.toml -j 2`, SIGNOFF PASS).

Note that the rows about the DAC in the results table below predate the 4/8 units and came
from the stand-in bias.

## Calibration switches (bm_calsw)

Each switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt (1/0.5) with a native
nfet_03v3_nvt (1/0.5) in parallel. At a 1.40 V rail the lvt devices pass 0.75 to 0.96 V only near
threshold, and the native device carries the signal. `tap` reaches `inp` while `cal_en` is low,
`vref` reaches `inp` while it is high, and an always-on copy of the gate connects `vref` to `inn`.
The inverse of `cal_en` is made inside the block.

## Ports

| Block | Ports |
|---|---|
| bm_calsw | vdd vss cal_en tap vref inp inn |
| bm_comp | vdd vss nbias inp inn hyst_en trim_l trim_r cmp |
| bm_dac | vdd vss nbias vref cal_en dac4 dac3 dac2 dac1 dac0 trim_l trim_r |

bm_dac has a `vref` pin after `nbias`, which the architecture's port list does not have.

## Results

The benches stand in for bm_ref with an ideal current into an nfet_01v8_lvt 2/4 diode on `nbias`
and a 0.80 V source through 50 kohm on `vref`. The stand-in current is 0.5 uA at 27 C and scales
with absolute temperature over the res_high_po sheet, as a constant-gm reference does. The tap is
fed through 290 kohm, the divider's own impedance. All figures are schematic, from `signoff sim`
runs of `bench/comp_block.sp`, `bench/dac_sweep.sp` and `bench/vi_loop.sp` with fixed seeds.
Trips and offsets are at the comparator input, and positive means that `inp` must be higher.
The comparator rows from the offset down to the settling of `inp`, and the two currents, are
from `signoff sim bench/extra.toml comp_block --corner tt,ss_cold,ff_hot --schematic -j 1` on
commit c1c7f8d, with the pair and the hysteresis nfet units in their present fingers. The DAC
and loop rows are from earlier runs and were not repeated.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset at code 16, hysteresis off (mV) | -1.75 | -0.85 | -1.35 |
| same at a 1.40 V rail (mV) | -0.65 | -0.15 | -0.15 |
| hysteresis at the input (mV) | 15.6 | 17.6 | 14.3 |
| same at a 1.40 V rail (mV) | 15.2 | 17.5 | 13.7 |
| same with `hyst_en` low (mV) | 0.40 | 0.65 | 0.40 |
| pair Vds, both inputs at vref, 1.40 V rail (mV) | 534 | 411 | 682 |
| delay, 50 mV step up / down (us) | 0.15 / 0.19 | 0.17 / 0.19 | 0.15 / 0.17 |
| cmp 4 us after a 10 us full-scale wrong trial, half an LSB right | correct | correct | correct |
| cmp with `nbias` at 0 and `inp` 50 mV high (V) | 0.000 | 0.000 | 0.000 |
| inp settled to 0.2 mV after `cal_en` rises (us) | 0.21 | 0.18 | 0.24 |
| DAC LSB (mV) | 1.58 | 1.76 | 1.46 |
| DAC span, code 0 / code 31 against code 16 (mV) | -25.6 / +23.5 | -28.5 / +26.1 | -23.4 / +21.8 |
| largest step error (LSB) | 0.10 | 0.12 | 0.07 |
| shift while `cal_en` is high (LSB) | -0.51 | -0.48 | -0.51 |
| bm_comp current (uA) | 3.54 | 2.74 | 5.25 |
| bm_dac current (uA) | 0.39 | 0.34 | 0.59 |
| hysteresis loop phase margin (deg) | 72 | 79 | 63 |
| DAC loop phase margin (deg) | 72 | 79 | 64 |

The hysteresis comes from a triangle of 0.4 mV/us, so the comparator's delay adds a few tenths
of a mV to it. That is all the triangle reads with `hyst_en` low. The currents are transient
averages with `cmp` high. At ff_hot they include the stand-in's own rise of 56 % in bias
current. The loop gain of both loops is 52 to 55 dB. `vi_loop` takes it as
H/(1 - H) from the closed-loop follower response H of the forced node, since nothing but the loop
drives that node.

Four mismatch samples at tt gave offsets at code 16 of -3.8 to +5.5 mV, a sigma near 4 mV and
twice the plan's figure. The first stage's gain of one leaves the second stage's mismatch nearly
in full at the input. The span of about +-22 mV still covers five sigma. The hysteresis of the
samples was 17.9 to 23.6 mV, and every sample recovered from the full-scale trial and held `cmp`
low without bias.

The same four samples in `dac_sweep` gave an LSB of 1.44 to 1.80 mV, spans of at least -23.4 and
+21.4 mV, step errors up to 0.25 LSB, no step down, and a calibration shift of -0.48 to -0.51 LSB.
Note that the positive span has one code less and sits closest to 20 mV. At ff_hot it is
21.8 mV nominal, so a sample with a low unit copy could fall just short there.

As a cross-check we ran `dac_sweep` and `comp_block` once with bm_ref itself in place of the
stand-in (scratch decks, not in the configuration). The LSB came out at 1.58, 1.70 and 1.49 mV at
tt, ss_cold and ff_hot, and the hysteresis at 21.5 mV (ss_cold) and 19.1 mV (ff_hot), within 4 %
of the stand-in.

The `cal` bench with the sequencer, mismatch at every corner and the crossings (ss at 125 C,
ff at -40 C, `doc/crossings.md`) have since been run on the present design. Not run: the
benches with the stand-in's current held at 0.5 uA over temperature (`track=0`).

## Problems met

**cmp high without bias at ss_cold.** The first bias detect summed copies of the two load
currents. With `nbias` at 0 the error amplifiers of the DAC and hysteresis loops are off, their
pfet gates float low, and their sinks kept 135 nA flowing in the loads, so the detect saw bias.
The detect now copies `nbias` directly.

**A native pull-down at Vgs = 0 was too strong.** One native device with its gate and source at
vss sank 180 nA at tt, and a stack of three still sank more than the detect's copy at ff_hot
(over 190 nA), while sinking only 90 pA at ss_cold. Its source now sits on an lvt diode, so its
gate is below its source. It sinks 20 pA to 70 nA. Below about 10 pA the simulator's gmin
would have beaten the pull-down at ss_cold.

**Narrow pfet copies gave the wrong ratio.** A 0.6/4 copy of a 4/4 source gave 1.5 times its
nominal share, and a 1/4 copy gave 0.36 instead of 0.25. That made the LSB 2.4 mV. Every ratio
is now a count of identical units (2/8 pfets, 1/8 nfets).

**DAC loop at 38 degrees of phase margin at ff_hot.** The DAC's 3.3 Mohm resistor puts the second
pole low. We raised the Miller capacitor from 0.2 to 0.65 pF and halved the error amplifier's
tail, which gives 64 degrees.

**vref moved to 0.80 V.** bm_ref now delivers 0.80 V rather than 0.89 V. The DAC resistor went
from 12 to 11 segments to keep the LSB, and the hysteresis resistor was kept, which gives
20 mV at the input and 37 mV at the rail.

**Slow decisions with the comparator drawn.** With bm_comp extracted, the calibrated offset
missed the +-2 mV row at tt (3.03 mV in one of 20 samples, `signoff sim
signoff/blurail_monitor.toml cal --corner tt`). The raw trips of the `cal` bench, taken with the
hysteresis off, lay 6 to 7 mV apart on the 1 mV/us sweep, against about 1 mV on the schematic.
The drawn wiring had put 86 fF on `out2`, the second stage's high-impedance output, which the
half-size copies charged with only a few nA at small overdrive. The search then gets a late
answer for its smallest steps within the 4 us that each trial allows. `comp_block` with the
extracted block (a scratch configuration, tt) showed it as 0.69 us of delay for a 50 mV step
and 3.2 mV of apparent hysteresis with `hyst_en` low, against 0.21 us and 0.8 mV on the
schematic. We placed the inverter devices next to the pair and the loads, which took `out2` to
46 fF (2.3 mV, 0.47 us), and made the copies full size, which doubles the current into `out2`
for 0.7 uA more supply current (1.2 mV, 0.33 us). The `cal` bench then gave -0.68 to +1.46 mV
at tt, -0.83 to +1.48 mV at ss_cold and -0.05 to +1.48 mV at ff_hot after calibration over 20
samples each, with bm_ref, bm_comp and bm_dac extracted (`signoff sim` runs of 2026-12-25).

**First stage drawn asymmetrically.** The first layout split the pair over two rows 20.6 um
apart with switching tracks between its halves, left the upper half 1.5 um from the inverter
that drives `up`, and ordered its trunks alphabetically. That gave `trim_r` 9.7 fF to `up` and
6.2 fF to `fold` against 1.7 and 1.2 fF on `trim_l`, and `inn` 3.1 fF to `nbias`. A switching
net coupled to one side adds an error to each decision that depends on the code and the edge,
and calibration cannot take it out. We redrew the block with the pair in one row inside one
guard ring, the loads in two rows with a load of each side at the ends of each row, and the
tracks and trunks ordered by hand so that the first-stage nets run side by side between rails
and away from the switching nets. The coupling of `trim_l`, `trim_r`, `inp` and `inn` to the
switching nets and `nbias` fell from 7.48, 20.32, 0.67 and 5.63 fF to 1.19, 1.41, 0.39 and
0.40 fF, most of the rest being the copies' own gate-to-drain fringe (table and runs in the
layout notes). The pair now has four 2.5 um fingers a side, and the hysteresis diode and sink
units two 1 um fingers each, with W and L unchanged, so that no dummy sits on a load node or on
`hsw`. The calibrated offset and the hysteresis over the 20 samples of `cal` stay inside their
rows at every corner (layout notes).

**DAC units off the array's centre.** The drawn array of whole 4/8 units could not centre bit 0,
the zero unit, the half unit or the odd diode unit, since an even array has no centre position,
and its centre row also left bit 3 1.15 um off (the half unit 23 um off). Every unit is now two 2/8
halves at mirror positions, which centres every group and keeps each unit's gate area and current
density. The figures of `dac_steps` before and after are in `doc/layout_bm_dac.md`.

**Offset sigma near 4 mV.** The second-stage nfet mirror was 2/4. We made it 4/8, which moved the
worst of the four samples from -5.35 to -3.75 mV. The loads and copies are still the largest
terms after the pair.

**Offset sigma, third attempt.** We looked for the devices that set the raw offset by taking the
mismatch out of one group at a time. The kit divides each device's mismatch term by
sqrt(l w mult), and `mult` does nothing else in its subcircuits, so `mult=1e8` on an instance
removes its own draw while every other device keeps the draw it had. A scratch deck held six
copies of the `comp_block` fixture (stand-in bias, bm_calsw, bm_dac at code 16, hysteresis off)
and read each copy's trip from one DC sweep in 0.25 mV steps (schematic, tt, seed 3, not in the
configuration). The sigma below is the sample standard deviation of the six trips, and the share
of a group is the rms of the shift in each sample when its draw is removed.

| Group taken out (schematic, tt, 6 samples) | Offset sigma (mV) | Its share, rms (mV) |
|---|---|---|
| none | 3.68 | |
| xcopy_l, xcopy_r (pfet_01v8_lvt 8/4) | 1.69 | 2.96 |
| xload_l, xload_r (pfet_01v8_lvt 8/4) | 2.21 | 1.72 |
| xinp, xinn (nfet_01v8_lvt 10/2) | 4.34 | 1.00 |
| xfold, xsink (nfet_01v8_lvt 4/8) | 3.29 | 0.69 |

The pfet loads and their copies dominate, as the kit's coefficients suggest (10.9 mV um for
pfet_01v8_lvt against 5.5 mV um for nfet_01v8_lvt and 3.4 mV um for nfet_01v8). Six samples
know a sigma only to about 30 %, so the order of the two pfet groups is not settled. Regular
pfet_01v8 loads (5.9 mV um) would halve their share, but the same deck gave a pair Vds of only
405 mV at 1.8 V and tt, which leaves almost nothing at a 1.40 V rail, so the loads stay lvt.

We tried two sizes for the loads and copies, 8/8 and 8/16 (four fingers of 2/8 or 2/16, twice
or four times the gate area at a lower gm/Id), each with the nfet mirror made nfet_01v8 at the
same 4/8. The six-copy deck (same seed) gave the sigmas below, and
`signoff sim bench/extra.toml comp_block --corner tt,ss_cold --schematic` gave the other rows
(runs `build/scratch/cb_base`, `build/scratch/cb_l8` and `build/scratch/cb_l16`).

| Figure (schematic) | Present | 8/8 loads | 8/16 loads |
|---|---|---|---|
| offset sigma, tt, six-copy deck (mV) | 3.68 | 2.51 | 2.05 |
| offset sigma, ss_cold at a 1.40 V rail, six-copy deck (mV) | 3.86 | 2.65 | 2.06 |
| pair Vds at a 1.40 V rail, tt / ss_cold (mV) | 534 / 410 | 458 / 348 | 380 / 291 |
| delay, 50 mV step up / down, tt (us) | 0.15 / 0.19 | 0.25 / 0.25 | 0.45 / 0.45 |
| delay, 50 mV step up / down, ss_cold (us) | 0.17 / 0.19 | 0.25 / 0.26 | 0.43 / 0.43 |
| hysteresis at the input, tt / ss_cold (mV) | 15.5 / 17.2 | 16.1 / 17.5 | 16.4 / 17.8 |
| bm_comp current, tt / ss_cold (uA) | 3.54 / 2.74 | 3.50 / 2.72 | 3.49 / 2.71 |

A second set of six samples (seed 4) gave 2.51 mV for 8/16 at tt, or 2.21 mV over the twelve.
Neither size costs current, and the headroom and hysteresis stay usable. The delay grows with
the gate capacitance on `trim_l` and `trim_r`. Only 8/16 reaches about 2 mV, and it is also the
costly one to draw. The load row holds 18 fingers, which at 16 um are 293 um long against
162 um for the widest row of the present block, so the row would have to be split in two and
the block redrawn. At 8/8 the row is 149 um and fits the present width. Neither was drawn,
because the layout, `signoff run signoff/bm_comp.toml` and the `cal` runs at three corners on
the extracted core did not fit in the time, and ip/bm_comp.spice keeps the present sizes. The
target is not met. The extracted core still gives 3.03, 3.36 and 2.71 mV, and the best figure
of this attempt is 8/16 at 2.21 mV on the schematic over twelve samples at tt. The 8/8 version
is the one that can be drawn without a new floorplan, at about 2.5 mV. Since then the loads
have been redrawn in two rows of ten fingers (`doc/layout_bm_comp.md`). At 8/16 each row would
be about 165 um long, as long as the hysteresis rows, with the inverter pfets and the error
amplifier loads beside them moved right. That has not been drawn or run.
