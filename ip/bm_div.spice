* bm_div: trimmed res_high_po divider of the rail

.subckt bm_div vdd vss trim3 trim2 trim1 trim0 tap

* Upper leg, 6 units of 79.4k. A res_high_po_0p69 of length l measures about
* 471 ohm/um x l + 525 ohm at tt, which sets every length below.
xrt1 vdd top1 vss sky130_fd_pr__res_high_po_0p69 l=167.35
xrt2 top1 top2 vss sky130_fd_pr__res_high_po_0p69 l=167.35
xrt3 top2 top3 vss sky130_fd_pr__res_high_po_0p69 l=167.35
xrt4 top3 top4 vss sky130_fd_pr__res_high_po_0p69 l=167.35
xrt5 top4 top5 vss sky130_fd_pr__res_high_po_0p69 l=167.35
xrt6 top5 step0 vss sky130_fd_pr__res_high_po_0p69 l=167.35

* Trim segments, one device each. Lengths make the trip (vref over the ratio) move by
* 1/69 of its code 8 value a step, so the ratio steps are unequal.
xrs0 step0 step1 vss sky130_fd_pr__res_high_po_0p69 l=23.677
xrs1 step1 step2 vss sky130_fd_pr__res_high_po_0p69 l=22.89
xrs2 step2 step3 vss sky130_fd_pr__res_high_po_0p69 l=22.14
xrs3 step3 step4 vss sky130_fd_pr__res_high_po_0p69 l=21.425
xrs4 step4 step5 vss sky130_fd_pr__res_high_po_0p69 l=20.742
xrs5 step5 step6 vss sky130_fd_pr__res_high_po_0p69 l=20.089
xrs6 step6 step7 vss sky130_fd_pr__res_high_po_0p69 l=19.465
xrs7 step7 step8 vss sky130_fd_pr__res_high_po_0p69 l=18.869
xrs8 step8 step9 vss sky130_fd_pr__res_high_po_0p69 l=18.298
xrs9 step9 step10 vss sky130_fd_pr__res_high_po_0p69 l=17.751
xrs10 step10 step11 vss sky130_fd_pr__res_high_po_0p69 l=17.227
xrs11 step11 step12 vss sky130_fd_pr__res_high_po_0p69 l=16.725
xrs12 step12 step13 vss sky130_fd_pr__res_high_po_0p69 l=16.242
xrs13 step13 step14 vss sky130_fd_pr__res_high_po_0p69 l=15.78
xrs14 step14 step15 vss sky130_fd_pr__res_high_po_0p69 l=15.335

* lower leg, 7 units of 83.0k
xrb1 step15 bot1 vss sky130_fd_pr__res_high_po_0p69 l=175.13
xrb2 bot1 bot2 vss sky130_fd_pr__res_high_po_0p69 l=175.13
xrb3 bot2 bot3 vss sky130_fd_pr__res_high_po_0p69 l=175.13
xrb4 bot3 bot4 vss sky130_fd_pr__res_high_po_0p69 l=175.13
xrb5 bot4 bot5 vss sky130_fd_pr__res_high_po_0p69 l=175.13
xrb6 bot5 bot6 vss sky130_fd_pr__res_high_po_0p69 l=175.13
xrb7 bot6 vss vss sky130_fd_pr__res_high_po_0p69 l=175.13

* trim inverters
xp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tap selection tree
* The tree carries no DC current, so its on-resistance is harmless. At a 1.40 V rail the tap
* sits near 0.75 V, and with lvt thresholds of 0.47 V (n) and 0.68 V (p) at ss_cold each half
* is only a little above threshold, so both are lvt and neither is left out. L=0.5 keeps the
* leakage of the off gates small against the string at 125 C.
xtn_s0 step0 trim0_b mux1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s0 step0 trim0 mux1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s1 step1 trim0 mux1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s1 step1 trim0_b mux1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s2 step2 trim0_b mux1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s2 step2 trim0 mux1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s3 step3 trim0 mux1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s3 step3 trim0_b mux1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s4 step4 trim0_b mux1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s4 step4 trim0 mux1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s5 step5 trim0 mux1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s5 step5 trim0_b mux1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s6 step6 trim0_b mux1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s6 step6 trim0 mux1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s7 step7 trim0 mux1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s7 step7 trim0_b mux1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s8 step8 trim0_b mux1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s8 step8 trim0 mux1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s9 step9 trim0 mux1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s9 step9 trim0_b mux1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s10 step10 trim0_b mux1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s10 step10 trim0 mux1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s11 step11 trim0 mux1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s11 step11 trim0_b mux1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s12 step12 trim0_b mux1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s12 step12 trim0 mux1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s13 step13 trim0 mux1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s13 step13 trim0_b mux1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s14 step14 trim0_b mux1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s14 step14 trim0 mux1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_s15 step15 trim0 mux1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_s15 step15 trim0_b mux1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtn_m10 mux1_0 trim1_b mux2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m10 mux1_0 trim1 mux2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m11 mux1_1 trim1 mux2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m11 mux1_1 trim1_b mux2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m12 mux1_2 trim1_b mux2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m12 mux1_2 trim1 mux2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m13 mux1_3 trim1 mux2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m13 mux1_3 trim1_b mux2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m14 mux1_4 trim1_b mux2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m14 mux1_4 trim1 mux2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m15 mux1_5 trim1 mux2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m15 mux1_5 trim1_b mux2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m16 mux1_6 trim1_b mux2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m16 mux1_6 trim1 mux2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m17 mux1_7 trim1 mux2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m17 mux1_7 trim1_b mux2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtn_m20 mux2_0 trim2_b mux3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m20 mux2_0 trim2 mux3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m21 mux2_1 trim2 mux3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m21 mux2_1 trim2_b mux3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m22 mux2_2 trim2_b mux3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m22 mux2_2 trim2 mux3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m23 mux2_3 trim2 mux3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m23 mux2_3 trim2_b mux3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtn_m30 mux3_0 trim3_b tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m30 mux3_0 trim3 tap vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn_m31 mux3_1 trim3 tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_m31 mux3_1 trim3_b tap vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bm_div
