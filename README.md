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

Every row of the four configurations in `signoff/`, at the three sign-off corners. The "From"
column says, for each row's bench, which blocks came from their Magic extraction (with
wiring capacitance) and which from the hand-written schematics, as read from the cells that
the run simulated. The nets between blocks keep estimated wire loads, since only bm_ref,
bm_comp and bm_dac are drawn. In the configurations of the three drawn blocks, the benches
include the other blocks' schematics from `ip/` themselves, so "extracted" there means that
block alone. "Icarus" marks the logic bench.

<!-- results: typed out by doc/make_results.py -->
<!-- end of results -->

## Layout

The three blocks of the core are drawn by short Magic scripts in `layout/`, which place the
kit's device generators and draw their own wires. Notes on each are in `doc/layout_*.md`.

| bm_ref | bm_comp | bm_dac |
|---|---|---|
| ![bm_ref](doc/layout_bm_ref.png) | ![bm_comp](doc/layout_bm_comp.png) | ![bm_dac](doc/layout_bm_dac.png) |

## Getting started

The sign-off tool `signoff` (1.6 or later) is needed, and only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every miss listed in
`signoff/pending`, which CI prints. ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic,
Netgen, KLayout, the sky130A kit under `$PDK_ROOT` and Python 3 are needed as well. `signoff`
judges every figure against the locked limits in `signoff/*.limits.toml`.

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

The CPU time of the whole CI run is printed at its end by the shell's `times`. The table
below gives, for each bench, the number of simulator runs and their summed wall-clock seconds,
read from the file times of each run's deck and log. Every run is one single-threaded ngspice
(or Icarus) process, so on an unloaded core this is close to its CPU time. The calibration
bench with its 60 runs is the largest share.

<!-- bench time: typed out by doc/make_results.py -->
<!-- end of bench time -->

## Make targets

| Target | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40` | Whole circuit on the 10 us ramp, the 100 ns step to 1.40 V and the fall to 0.9 V, then the 1 ms ramp; prints reset timing and trip points |
| `make mc CORNER=ss TEMP=-40` | Fixed-seed mismatch set: offset before and after calibration (20 samples), then the highest reset and the rail from which reset holds on the 100 us ramp (16 samples) |
| `make test` | pytest of the measurement code, after building the RTL for d_cosim |
| `make signoff` | `signoff run` on each configuration in `signoff/` |
| `make layout` | Builds `build/layout/CELL.gds` of bm_ref, bm_comp and bm_dac from `layout/CELL.tcl` with Magic |
| `make lvs` | DRC and LVS of the three blocks (`signoff run signoff/CELL.toml --only drc,lvs`) |
| `make pex` | Extraction of the three blocks and each one's row on its extracted layout |
| `make crossings` | The blocks' shortest benches at ss 125 C and ff -40 C, and the POR over 16 samples there (results in `doc/crossings.md`) |
| `make drift` | Trip after a change of temperature with the offset code held, 8 samples at ss and ff (results in `doc/notes_whole_circuit.md`) |
| `make model datasheet` | Not built yet; they stop with a message |

`CORNER` is tt, ss or ff (the sign-off corners tt, ss_cold and ff_hot, with their rails), and
`TEMP` overrides the corner's temperature.

The block benches that CI does not run are in `bench/extra.toml`, for example
`signoff sim bench/extra.toml comp_block --corner ss_cold`. They are `comp_block`, `dac_sweep`,
`dac_steps`, `div_block`, `out_block`, `ref_ok`, `seq_demo`, the device survey `survey`, the
1 ms whole-circuit ramp `sim_slow`, the POR over mismatch `por_mc` and the temperature change
after calibration `cal_drift`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block and the top `blurail_monitor`, hand-written except `bm_dac`, which `ip/gen_bm_dac.py` types out |
| `rtl/` | The sequencer `bm_seq.sv` |
| `bench/` | ngspice decks, the d_cosim harness, the trim search and the Icarus bench |
| `meas/` | Measurement code used by the command benches |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest of the measurement code, with its inputs in `tests/cases/` |
| `layout/` | Magic scripts of the drawn blocks and the script that draws their pictures |
| `doc/` | Design notes, the device survey, layout notes and the design review table |
