# Sequencer place and route

The calibration sequencer `bm_seq` is the only digital block of blurail-monitor. We take it
through the stock ORFS flow of the PDK's sky130hd platform with the files in `flow/`, then run
the routed netlist in the Icarus testbench and in the calibration bench through d_cosim.

## Flow setup

`flow/config.mk` reads `rtl/bm_seq.sv` through Yosys's slang frontend and places it in a fixed
die of 70 by 70 um (core 5.52 to 64.4 um by 5.44 to 64.6 um). The flow runs on two threads.
Timing is repaired and judged at two corners:

| Corner | Liberty | Wiring | Sets |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v28 | worst RC (`rules.openrcx.sky130A.max.calibre`) | setup, recovery and the input bounds |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | best RC (`rules.openrcx.sky130A.min.calibre`) | hold and removal |

The sequencer runs from the POR's release, searches with the rail near 1.48 V at the lowest,
and must hold its state down to the POR's fall (1.18 to 1.26 V over the corners). So the slow
corner is the kit's lowest-voltage ss library, at 1.28 V and -40 C.

The flow's own repair sees one estimated RC set (the platform's `setRC.tcl`), so it does not
know the two wiring corners. The final figures therefore come from two extractions of the
routed design, one per corner, each with the kit's OpenRCX rules for its wiring extreme, the
same pairing that signoff's timing check uses.

Repair after clock-tree synthesis works against the built tree. `SKIP_CTS_REPAIR_TIMING` is set,
and `flow/post_cts.tcl` sets `::clock_tree_built`, reads the SDC again, repairs and legalises.
ORFS clears `SDC_FILE` before that step, so the hook takes the path from `BM_SEQ_SDC`.
`HOLD_SLACK_MARGIN` is 0.1 ns. ORFS would take ABC's period from the SDC's text, which holds a
Tcl variable, so the config gives it in ps.

`flow/bm_seq.sdc` holds these constraints:

| Item | Setting |
|---|---|
| clk | 1000 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Inputs | driven by sky130_fd_sc_hd__buf_2, as in the d_cosim harness |
| Outputs cal_en, dac, cal_done | 10 fF load, delay 200 ns max and 0 min |
| Inputs cmp, por_ok, ref_ok | delay 0, 10 ns max delay from the pin, no hold or removal check |
| Derate | 0.95 early and 1.05 late on cells and nets |

Port delays count from the mean clock arrival at the registers (`at_mean_arrival` from
`/opt/signoff/sdc.tcl`). Before the tree that is the clock itself.

The three analog inputs are asynchronous to clk. cmp goes to the two-flop synchroniser
`cmp_sync`. por_ok and ref_ok clear `release_sync`, which releases the search two clocks later.
por_ok also clears `cal_done` directly, without a synchroniser, and that release is safe because
cal_done's D input stays low until `release_sync` has let the search run. So no hold or removal
check on these pins guards anything, and the 10 ns bound only keeps their wiring short.

## Running the flow

    make flow

runs `python3 flow/run.py build/flow`. The script empties ORFS's `logs`, `objects`, `reports`
and `results` folders under the folder it is given and runs the whole flow (log in `flow.log`).
It then extracts `6_final.odb` once per corner (`extract_CORNER.log`, `6_final_CORNER.spef`),
loads both extractions in one timing session and reads the SDC as after the tree. It prints the
setup and hold slack of each corner, the worst of each over both, and the detailed-route
violation count from `5_2_route.json`, and exits non-zero when the flow stops or a figure is
missing. Each corner's worst paths go to `reports/sky130hd/bm_seq/base/final_timing_CORNER.rpt`
and its SDF to `results/sky130hd/bm_seq/base/6_final_CORNER.sdf`.

The sign-off bench `flow` runs the same script into `$SIGNOFF_DIR/orfs`:

    signoff sim signoff/blurail_monitor.toml flow --corner tt

## Results

The figures below come from `python3 flow/run.py build/flow` on the tree of commit cf9532f,
on 2026-12-25. The slacks are the script's printout, the paths are from its
`final_timing_CORNER.rpt`, the route counts from `5_2_route.json`, and cells and area from
ORFS's `6_report.json`.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss 1.28 V, worst RC) | 3.124 ns | 1.958 ns |
| fast (ff 1.95 V, best RC) | 9.375 ns | 0.159 ns |

The worst setup slack is the 10 ns bound from cmp to `cmp_sync[0]` at the slow corner, which
was 8.54 ns with the 1.60 V library. Paths into registers have more than 992 ns to spare. The
worst hold slack is `cmp_sync[0]` to `cmp_sync[1]` at the fast corner.

| Figure | Value |
|---|---|
| Detailed-route violations | 0 (74, 68 and 16 in the first three passes) |
| Cells after routing, fill excluded | 265 (46 taps, 29 flip-flops, 8 clock-tree cells, 14 repair and hold buffers), 1872 um2 |
| Utilisation | 56 % of a 3363 um2 core |

The gate-level and d_cosim figures below were made with the earlier setup at
sky130_fd_sc_hd__ss_n40C_1v60 and one extraction (commit b8dad96), and they were not run again.

## Gate-level simulation

    make gate
    make gate GATE_SDF=slow

compile `6_final.v` with the kit's Verilog models (`primitives.v`, `sky130_fd_sc_hd.v`) and
`bench/tb_bm_seq.sv` in Icarus. Without `GATE_SDF` the cells have no delay. With it,
`bench/tb_bm_seq_sdf.v` annotates the flow's SDF of that corner. Icarus ignores the SDF's timing
checks, so this run shows delays but no setup or hold violations. `make gate` also builds
`build/gate/bm_seq.vvp` for d_cosim.

| Run (commit b8dad96) | failures | reset_unknowns |
|---|---|---|
| `make gate` (no delay) | 0 | 0 |
| `make gate GATE_SDF=fast` | 0 | 0 |
| `make gate GATE_SDF=slow` | 3 | 6 |

All eighteen searches of the no-delay run found the expected code. The slow run's failures are
the three checks that the testbench makes 1 ns after por_ok or ref_ok falls (before the first
clock, during the search, after cal_done). At the slow corner the outputs reach their reset
values 1.6 to 1.9 ns after the reset falls, and the six unknowns are the outputs before the
first reset reaches them at 1.74 ns. Every search of that run still found the expected code.
The testbench assumes zero delay at those checks, so they are not faults of the netlist.

## Calibration through d_cosim

`bench/seq_cosim_gate.spice` is the harness of `bench/seq_cosim.spice` around the routed netlist
(`build/gate/bm_seq.vvp`, compiled with only `bm_seq` as root). d_cosim takes the ports in the
module's own order, and the routed module lists them as clk, cmp, por_ok, ref_ok, then cal_done,
cal_en and dac, so the harness's vectors follow that order. `bench/cal_gate.sp` is `bench/cal.sp`
with this harness, and it also prints the code held after calibration. Both decks are benches of
`bench/extra.toml`, where the blocks are schematics:

    make rtl gate
    signoff sim bench/extra.toml cal_rtl cal_gate --corner tt

| Figure at tt (commit b8dad96) | RTL (`cal_rtl`) | Routed netlist (`cal_gate`) |
|---|---|---|
| cal_done | 1.80 V | 1.80 V |
| Code | not printed | 17 |
| Offset before calibration | -1.676 mV | -1.676 mV |
| Offset after calibration | 0.133 mV | 0.133 mV |
| Hysteresis at the rail | 29.63 mV | 29.63 mV |

The two runs agree in every printed digit, as they should, since neither sequencer has delays
and the harness adds the same 100 ns to every output.

## Not covered

- The sequencer's GDS has had no DRC or LVS. ORFS's `make lvs` fails as installed, and the
  project has no block configuration for the sequencer. The netlist holds one
  sky130_fd_sc_hd__conb_1 (the constant input of `release_sync`), which can break npc.2 beside
  some cells, and that was not checked either.
- The routed netlist calibrated once, at tt, with schematic blocks and without SDF delays.
