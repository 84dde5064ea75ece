# Divider, reset output and sequencer

## Divider (bm_div)

The divider is a res_high_po_0p69 string of about 1.2 Mohm from the rail to vss. Six equal
units form the upper leg and seven the lower leg, and fifteen trim segments lie between them.
The segment lengths are chosen so that the trip (vref over the tap ratio) moves by exactly 1/69
of its code 8 value a step, which makes the ratio steps themselves unequal. A res_high_po_0p69
of length l measures 471 ohm/um times l plus 525 ohm at tt, and every length follows from that.
The sixteen string nodes go to a binary tree of transmission gates (trim0 at the leaves, trim3
at the tap). The tree carries no DC current because the tap drives only gates, so its
on-resistance adds no error, and no switch sits in series with the string. Every gate is an
nfet_01v8_lvt beside a pfet_01v8_lvt, both at L = 0.5 to keep the off leakage small at 125 C.

Code 8 gives tap/rail = 0.5333, a 1.50 V trip with vref at 0.80 V. The steps are 1.449 % of that
trip, so code 0 sits 11.6 % below it and code 15 sits 10.1 % above it. The first cut had steps
of 1/75, which gave code 15 only +9.3 % (+9.8 % on the whole circuit), short of the +10 % that
the trim must reach at every corner. The steps are a little coarser than the calibrated spread
needs, because the trip at the trimmed code must still land within 1.45 to 1.55 V. Half a step
is 11 mV.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tap/rail | 0.60328 | 0.59355 | 0.58413 | 0.57500 | 0.56616 | 0.55758 | 0.54926 | 0.54118 |

| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| tap/rail | 0.53333 | 0.52571 | 0.51831 | 0.51111 | 0.50411 | 0.49729 | 0.49066 | 0.48421 |

These ratios come from `bench/div_block.sp` at tt (schematic, one divider per code, each tap
loaded by a switch gate and 20 fF), run with `signoff sim bench/extra.toml div_block --corner
tt` on 2026-12-25. The steps measured 1.4493 to 1.4495 %, and the string draws 1.50 uA at
1.8 V. An earlier cut with the same structure had ratios that differed by under 60 ppm between
the three corners and by at most 43 ppm between a 1.40 V rail and the corner rail (at ff_hot,
where the off gates leak), and eight mismatch samples at tt gave a sigma of 0.6 mV on the code 8
trip. The present lengths have been run at tt only in this bench. The whole circuit's `trim`
bench gives the trip at codes 0 and 15 at every corner (rows `trim_span_low` and
`trim_span_high`).

## Reset output (bm_out)

The output is a NAND4 followed by an inverter. The NAND has a stack of long nfet_01v8 devices
(L = 1) under four pfet_01v8_lvt pull-ups (W/L = 0.42/1). The lvt pull-ups hold the NAND output
at the rail down to a 0.9 V rail at ss_cold, and the long stack puts the input threshold at
about half the rail, so an input at 0.3 of the rail reads low at every corner. The output
inverter has an lvt pull-down and a plain pfet_01v8 pull-up, so rst_n stays low even on a rail
too low to turn either device fully on.

| Figure (schematic, `signoff sim` of bench/out_block.sp) | tt | ss_cold | ff_hot |
|---|---|---|---|
| rst_n, all inputs high | 1.80 V | 1.62 V | 1.98 V |
| rst_n, one input at 0.3 of the rail | 4 nV | 3 nV | 40 nV |
| rst_n at a 0.9 V rail, one input at 0.27 V | 5 nV | 5 nV | 88 nV |
| rst_n at a 0.9 V rail, all inputs high | 0.90 V | 0.90 V | 0.90 V |
| Input threshold over rail, corner rail | 0.49 | 0.47 | 0.52 |
| Input threshold over rail, 0.9 V rail | 0.57 | 0.51 | 0.65 |
| Idle current, average of both output states | 0.02 nA | 0.006 nA | 19 nA |
| Delay, rising and falling | 2.7 ns, 1.4 ns | 3.4 ns, 1.9 ns | 2.3 ns, 1.2 ns |

Every copy drives a sky130_fd_sc_hd__buf_2 input and 50 fF of wire.

## Sequencer (bm_seq)

The sequencer waits for the comparator, ties its inputs to the reference and searches the
5-bit DAC code MSB first. A low por_ok is an asynchronous reset (cal_en low, cal_done low, dac at
16). A low ref_ok does the same until cal_done is set, so the search never runs on a starved
reference, and it has no effect afterwards. The release of either is synchronised by two flops,
and cmp by another two.

| Step | Clocks | Note |
|---|---|---|
| Reset release | 2 | synchroniser |
| cmp through its synchroniser | 2 | |
| Wait | 8 | cmp high on 8 consecutive edges, else the count restarts |
| Settle | 2 | cal_en high, dac at 16 |
| Trials | 5 x 6 | per bit: 4 clocks of settling, then 2 of synchroniser |
| Restore | 4 | cal_en low, then cal_done with the DAC at code 31 |
| Arm | 2 | the found code back on the DAC |

A trial bit is kept when the synchronised cmp is still high (the code is too low) and cleared when
it is low. In a trial the code leaves the flops on its first edge, the first synchroniser flop
samples cmp four clocks later, and the decision is taken two clocks after that. Every decision
therefore rests on 4 us of comparator settling at 1 MHz. From the por_ok release to cal_done the
sequence takes 48 clocks when cmp is already high. cal_en is high for exactly 32 clocks.

When cal_done rises, the hysteresis switches on. If the rail sits inside the hysteresis band at
that moment (a slow ramp that ends its search just above the falling trip), cmp would stay high
and reset would be released below the rising trip. The sequencer therefore puts the DAC at code
31 for the first two clocks after cal_done, which moves the comparator's trip up by about 20 mV
at its input and pulls cmp low anywhere inside the band. With the found code back, cmp must then
rise through the rising trip like on any later power-up. On a fast ramp the tap is far above vref
by then, and code 31 leaves cmp high.

The testbench `bench/tb_bm_seq.sv` runs in Icarus through `bench/run_logic.py`. Its comparator
model shows the wrong answer for 3.8 us after each change of code or cal_en, so a search that
samples too early ends on the wrong code. It checks fifteen offsets (seven chosen, eight drawn
with a fixed seed) against the code found by an exhaustive search, the clock counts above, a
cmp drop during the wait, ref_ok held low at release, ref_ok dips in the wait and in the search,
ref_ok and cmp low after cal_done, and the POR clearing cal_done. It counts any X or Z on an
output from 1 ns after time 0 on. The current result is `failures = 0` and `reset_unknowns = 0`.
Five deliberate edits of the RTL (five-clock trials, inverted keep rule, no ref_ok restart, no
wait restart, an X reset value) each made the bench fail.

The second testbench, `bench/tb_bm_seq_model.sv`, drives bm_seq from the real-number model
`blurail_monitor_model` instead. Six parts run side by side, each on its own rail and through
every case below. Part 0 is the nominal part. Parts 1 to 5 draw mismatch with fixed seeds (offset
3 mV, DAC unit 3 %, vref 4 mV, divider 0.2 %, each hysteresis 1 mV, no noise). Part 5 also has
ref_ok tripping at 1.30 V, near bm_ref's trip at ss_cold (`doc/notes_whole_circuit.md`), because the model's default thresholds
put ref_ok and the POR at the same rail, where the reference cannot starve with por_ok high. Every
expectation is computed from the instance's parameters and draws, so the bench follows a refit
of the model. Trips are read on rst_n and compared after the lag of the comparator pole
(slope times the time constant).

| Case | Rail | Checks |
|---|---|---|
| power_up | 0 to 1.8 V in 10 us | one search, reset held until cal_done and released within 100 us of the rail passing 1.62 V, code within one of the code that nulls the drawn offset |
| brown_out | 1.8 to 1.40 V and back at 10 mV/us | both trips within 1 mV of the part's own, cal_done and the code kept, no search, release within 10 us |
| trim | a fall at 1 mV/us through the trip at codes 8, 0 and 15 | trip at code 8 and its shift at codes 0 and 15 within 1 mV of what the divider gives |
| por_dip | 20 us at 0.8 V, 1 us edges | cal_done cleared, one new search, release within 100 us, code |
| starved_ref | a dip 10 us into the search, held for three ref_ok filter times | search stopped, run again after the return, code, release |
| slow_ramp | 0.18 V/ms from 40 mV below the uncalibrated trip | a single release, at or above the part's rising trip |

The dip of starved_ref lies halfway between the ref_ok and POR thresholds where ref_ok trips
higher, and 0.1 V below both otherwise, like `bench/search_dip.sp` at tt. Through every case
the bench also checks that no output is X after the first POR, that rst_n never rises without
cal_done, and that no search runs with ref_ok low.

`run_logic.py` runs both benches and prints the sum of their failures as `failures`, each
bench's own count as `seq_failures` and `model_failures`, and `reset_unknowns`. Both benches
report 0 failures, and the two run in about 9 s. Of the planted faults, seq_no_arm fails the
slow ramp on three of the four parts whose calibration ends inside the band (the fourth ends
with cmp already low), and seq_no_ref_restart fails the monitors and starved_ref. The five-clock
trial of seq_short_trial is caught by `tb_bm_seq.sv` alone (41 failures), since the model's
1 us pole settles every decision of these parts within 3 us.

## Co-simulation harness

`bench/seq_cosim.spice` holds `.subckt bm_seq_cosim vdd vss clk por_ok ref_ok cmp cal_en dac4
dac3 dac2 dac1 dac0 cal_done`. The four inputs pass through sky130_fd_sc_hd__buf_2 cells on the
rail and adc_bridges (threshold 0.45 V) into a d_cosim instance that runs
`build/rtl/bm_seq.vvp` in Icarus. The seven outputs leave through dac_bridges into buf_2 cells on
the rail, so the analog side sees rail-level edges from real transistors. The dac_bridge level is
the corner's vdd parameter, which only drives buffer gates.

The RTL is compiled with

    mkdir -p build/rtl && iverilog -g2012 -o build/rtl/bm_seq.vvp rtl/bm_seq.sv

A deck run by `signoff sim` needs one line:

    .include $ROOT/bench/seq_cosim.spice

signoff replaces `$ROOT` with the project's root and links the .vvp named in the harness into
the run's folder. The harness includes the kit's sky130_fd_sc_hd.spice itself. signoff drops
those definitions from every deck and adds the kit's own netlist of each cell that the deck uses,
so a deck needs no include of its own for the standard cells. A `.lib` line is refused.

`bench/seq_demo.sp` shows the whole sequence with the divider, bm_out and a stand-in comparator
(offset 7.3 mV, LSB 1.3 mV, 1 us settling). At tt the rail ramps in 10 us, por_ok rises at
14.05 us, cal_en rises on the 12th clock edge and stays high for 32 clocks, cal_done rises
4 clocks later at 61.5 us, and rst_n follows 2 ns after that. The code found is 21, the expected
one (schematic, `signoff sim bench/extra.toml seq_demo --corner tt`). With the earlier wait of
24 clocks, ss_cold and ff_hot gave the same timing and code as tt. The present wait has been run
at tt only.

## Problems met

**Release took 98.5 us at tt.** With a wait of 24 clocks for cmp, the first whole circuit
released reset 98.5 us after the rail passed 1.62 V on the 10 us ramp, against the 100 us limit.
The wait was sized to cover the reference's settling, but `ref_ok` now rises about 30 us after
the reference is good and holds the sequencer until then, so the two waits were spent one after
the other. The wait is now 8 clocks, which only debounces cmp, and the release came at 82.5 us
(`signoff sim ... sim --corner tt`, schematic).

**rst_n rose with the rail at ff_hot.** The first output inverter had a pfet_01v8_lvt pull-up
and a plain nfet_01v8 pull-down. At a 0.45 V rail and ff_hot neither was on, the lvt device
leaked more, and rst_n rose to 0.40 V in `seq_demo`. We swapped the flavours (lvt pull-down,
plain pull-up), and rst_n now stays below 13 mV through the ramp at every corner.

**The NAND leaked 1.7 uA at ff_hot.** Its pfet_01v8_lvt pull-ups were W/L = 0.84/0.35, and
short lvt devices leak heavily at 125 C. The same leakage also held the NAND output up with all
inputs high at a 0.9 V rail, so rst_n stayed low there (the safe direction, but with no margin).
At W/L = 0.42/1 the idle current at ff_hot is 19 nA, and the gate switches at 0.9 V at every corner.

**A trim loop lost its vectors.** An `op` inside a `.control` loop opens a new plot, and the
loop counter of the old plot is gone. `div_block` therefore places one divider per code and
reads all of them from a single operating point.

## Not yet run

The divider and the output stage have not been run with mismatch beyond the eight divider
samples above, nor at the crossed corners. The harness has been run only with the stand-in
comparator, not with bm_comp and bm_dac. The RTL passes a generic Yosys synthesis (23 flops), but has not been through the kit's OpenROAD flow.
