# Sequencer place and route

The calibration sequencer `bm_seq` is the only digital block of blurail-monitor. We take it
through the stock ORFS flow of the PDK's sky130hd platform with the files in `flow/`, then run
the routed netlist in the Icarus testbench and in the calibration bench through d_cosim.

## Flow setup

`flow/config.mk` reads `rtl/bm_seq.sv` through Yosys's slang frontend and places it in a fixed
die of 70 by 70 um (core 5.52 to 64.4 um by 5.44 to 64.6 um). The flow runs on two threads.
Timing is repaired and judged at two corners:

| Corner | Liberty | Sets |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, recovery and the input bounds |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold and removal |

The logic must run down to a 1.60 V rail. The kit has ss libraries for 1.60 V at -40 C and at
100 C, and the cold one is slower at this rail. On the synthesised netlist the longest register
path took 2.94 ns with it against 2.77 ns with the hot one (OpenSTA, ideal clock, same SDC).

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
and `results` folders under the folder it is given, runs the whole flow (log in `flow.log`), then
loads `6_final.odb` with ORFS's own OpenRCX extraction `6_final.spef` and reads the SDC as after
the tree. It prints the worst setup and hold slack over both corners and the detailed-route
violation count from `5_2_route.json`, and exits non-zero when the flow stops or a figure is
missing. Each corner's worst paths go to `reports/sky130hd/bm_seq/base/final_timing_CORNER.rpt`
and its SDF to `results/sky130hd/bm_seq/base/6_final_CORNER.sdf`.

The sign-off bench `flow` runs the same script into `$SIGNOFF_DIR/orfs`:

    signoff sim signoff/blurail_monitor.toml flow --corner tt

## Results

All figures below come from commit b8dad96 on 2026-12-25. The flow figures are from `make flow`
(build/flow). The corner slacks come from `build/flow/final_timing.log`, the route count from
`5_2_route.json`, and cells and area from ORFS's `6_report.json`.

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow | 8.538 ns | 0.171 ns |
| fast | 9.555 ns | 0.088 ns |

The worst setup slack is the 10 ns bound from cmp to `cmp_sync[0]`. Paths into registers have
more than 996 ns to spare, and paths to the outputs 797.7 ns. The worst hold slack is the
removal check from `release_sync[1]` to the dac registers at the fast corner. With the derate
removed in the same session, the slow corner's setup slack grew by 0.05 ns.

| Figure | Value |
|---|---|
| Detailed-route violations | 0 (77, 18 and 31 in the first three passes) |
| Cells after synthesis | 200, 1559 um2 |
| Cells after routing, fill excluded | 264 (46 taps, 29 flip-flops, 8 clock-tree cells, 13 port, repair and hold buffers), 1863 um2 |
| Utilisation | 55 % of a 3363 um2 core |
| `make flow` run time | 72 s wall, 82 s user and 10 s system CPU |
| Longest steps | detailed route 21 s, global route 10 s |

`signoff sim signoff/blurail_monitor.toml flow --corner tt` on the same commit printed the same
three figures (8.5381 ns, 0.0875 ns, 0) in 79 s, with 92 s user and 10 s system CPU.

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
