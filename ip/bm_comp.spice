* bm_comp: two-stage continuous-time comparator with switched hysteresis

.subckt bm_comp vdd vss nbias inp inn hyst_en trim_l trim_r cmp

* tail, 1 uA from two nbias copies, drawn as bm_ref's own nbias diode
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 20 um2 a side, weak inversion
* Four 2.5 um fingers a side, drawn A A B B B B A A, so that the outer columns are tail and
* the row's dummies sit on tail rather than on one load node.
xinp trim_l inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16
xinn trim_r inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16

* diode loads, wide lvt so the pair keeps 0.2 V at a 1.40 V rail and ss_cold
* Loads and copies are 2/4 fingers, interdigitated in two rows of the layout.
xload_l trim_l trim_l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xload_r trim_r trim_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* second stage, load currents compared at out2 (low when inp > inn)
* Full-size copies: with the drawn wiring on out2 the half-size ones left the comparator
* slow at small overdrive, which cost the search its last decisions.
xcopy_l fold trim_l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcopy_r out2 trim_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfold fold fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsink out2 fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* bias detect
* An nbias copy holds bias_ok high against a native device whose gate sits below its
* source, which sinks 20 pA (ss_cold) to 70 nA (ff_hot). Without bias the native wins, and xhold
* pulls out2 high so that cmp stays low whatever the DAC and hysteresis nodes do.
xdet_n det nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdet_d det det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_m bias_ok det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak bias_ok vss leak vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak_d leak leak vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold out2 bias_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters; the first is long to limit crowbar current near the trip
xia_p up out2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia_n up out2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib_p down up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib_n down up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xic_p cmp down vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xic_n cmp down vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hysteresis current: inn forced across xrh1-xrh30 (2.27 Mohm at tt)
* inn is vref in every mode of bm_calsw, so no vref pin is needed. The input-referred
* hysteresis is Ihys/gm, where gm follows the reference's resistor and Ihys = vref/R, so
* the ratio holds over temperature.
xota_t ota_t nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xota_a ota_d vset ota_t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_b hgate inn ota_t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_ld ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_lm hgate ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsrc0 vset hgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsrc1 vset hgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsrc2 vset hgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsrc3 vset hgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The long source units put about 2 pF on hgate, so the Miller capacitor is 1.35 pF to keep
* the loop near 63 degrees of phase margin at ff_hot.
xcc hgate vset sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrh1 vset rh1 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh2 rh1 rh2 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh3 rh2 rh3 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh4 rh3 rh4 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh5 rh4 rh5 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh6 rh5 rh6 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh7 rh6 rh7 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh8 rh7 rh8 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh9 rh8 rh9 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh10 rh9 rh10 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh11 rh10 rh11 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh12 rh11 rh12 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh13 rh12 rh13 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh14 rh13 rh14 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh15 rh14 rh15 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh16 rh15 rh16 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh17 rh16 rh17 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh18 rh17 rh18 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh19 rh18 rh19 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh20 rh19 rh20 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh21 rh20 rh21 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh22 rh21 rh22 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh23 rh22 rh23 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh24 rh23 rh24 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh25 rh24 rh25 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh26 rh25 rh26 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh27 rh26 rh27 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh28 rh27 rh28 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh29 rh28 rh29 vss sky130_fd_pr__res_high_po_0p35 l=75
xrh30 rh29 vss vss sky130_fd_pr__res_high_po_0p35 l=75

* Two source units of four feed a two-unit diode and one unit sinks, so the sink is a
* quarter of the source. The 2/20 units keep their current mismatch near 2 %.
xhcopy1 hmir hgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhcopy2 hmir hgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The nfet units are two 1/20 fingers each, so that the sink's drain sits between its own
* fingers in the drawn row (D D S S D D) and no dummy lands on hsw.
xhdiode1 hmir hmir vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xhdiode2 hmir hmir vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xhsink hsw hmir vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* steering: left when cmp is high, right when low, dumped while hyst_en is low
xhen_p hyst_enb hyst_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhen_n hyst_enb hyst_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsl_e hl hyst_en hsw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl_c trim_l up hl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_e hr hyst_en hsw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_c trim_r down hr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd vdd hyst_enb hsw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bm_comp
