* bm_out: reset output, rst_n = por_ok and ref_ok and cmp and cal_done

.subckt bm_out vdd vss por_ok ref_ok cmp cal_done rst_n

* NAND4
* The series stack of long nfets against lvt pfets puts the input threshold at 0.47 to 0.52
* of the rail (out_block over the corners), so an input at 0.3 of the rail still reads low at
* 1.98 V and ff_hot. The lvt pull-ups keep the gate output at the rail down to a 0.9 V rail
* at ss_cold.
xpn1 all_b por_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn2 all_b ref_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn3 all_b cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn4 all_b cal_done vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn1 all_b por_ok stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2 stack1 ref_ok stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn3 stack2 cmp stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn4 stack3 cal_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output driver
* The pull-down is lvt and the pull-up is not, so rst_n stays low on a rail too low to turn
* either fully on (with an lvt pull-up it rose to 0.40 V at a 0.45 V rail, ff_hot).
xpo rst_n all_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno rst_n all_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bm_out
