* bm_ref: beta-multiplier bias and reference

.subckt bm_ref vdd vss vref nbias pbias ref_ok

* core loop, K = 4
* xm1 is sized as the consumers on nbias (2/4 at 0.5 uA), and xrs sets that
* current. xm2 is four copies of the xm1 unit, as drawn. Every pfet mirror on
* pbias and canary is two 10/4 units, so the units interleave in one row and
* stay in the 10/4 model bin. Each unit carries 0.25 uA.
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a pbias nbias src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b pbias nbias src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c pbias nbias src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d pbias nbias src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4a nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4b nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs src vss vss sky130_fd_pr__res_high_po_0p69 l=250

* bias bypass, pfet gates to vdd and nfet gates to vss, about 0.5 pF each
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* start-up
* The pull-up is gated by vref, so it shuts off once the output branch runs. It is
* long to keep its leak small at ff_hot, and xms2 is wide enough to win against it.
* The kick pulls pbias to vss rather than into nbias, so it never ties pbias to nbias,
* and its drive is the start node itself. Leakage of vref's consumers can hold vref near
* 0.4 V at -40 C, which leaves the start node at about 0.5 V until the loop runs.
xms1 start vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 start nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 pbias start vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference output
* The loop current rises with temperature, so the diode runs below its fixed-current
* zero-TC density and a resistor in series adds the small PTAT part that nulls the slope.
xmoa vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmob vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xro vref vgd vss sky130_fd_pr__res_high_po_0p69 l=380
xmd vgd vgd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcv vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* headroom canary, a copy of the xm3-xm2 branch with extra drop in the drain
* It leaves saturation before the loop does, so ref_ok falls while vref is a few
* percent low at most, rather than after the loop current has halved. xcrx is long
* because the mirror units at 0.25 uA have a small Vsg, and its length sets the trip.
* The measured trip at each corner is in doc/notes_whole_circuit.md.
xcm3a canary canary vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcm3b canary canary vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrx canary cdrain vss sky130_fd_pr__res_high_po_0p69 l=700
xcm2a cdrain nbias csrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2b cdrain nbias csrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2c cdrain nbias csrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2d cdrain nbias csrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrs csrc vss vss sky130_fd_pr__res_high_po_0p69 l=250
xcc canary vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* current sense, canary copy against a replica of xm2 with more degeneration
* The replica sinks about 0.8 I0 and follows the loop current only weakly.
xspa sense canary vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xspb sense canary vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsna sense nbias srep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnb sense nbias srep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnc sense nbias srep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnd sense nbias srep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsr srep vss vss sky130_fd_pr__res_high_po_0p69 l=360
xi1p bad sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n bad sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low-pulse filter, about 2 us
* Discharge through a poly resistor keeps the filter time independent of the bias,
* which is the thing that is missing when this stage has to act.
xfap filt bad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfan filt bad fres vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf fres vss vss sky130_fd_pr__res_high_po_0p35 l=630
xcf vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* schmitt trigger, filt to fbad
xs1p sp1 filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p fbad filt sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3p sp1 fbad vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n sn1 filt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n fbad filt sn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3n sn1 fbad vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release delay, about 30 us, charged from a pbias copy and cleared at once
* Narrow pfets copy pbias badly and vary over corners, so the source is built of
* 2/20 units. With the mirror units at 0.25 uA two of them are needed, since a
* single wider device would fall in another model bin. Together they carry about
* 37 nA at tt, not the 20 nA of their W/L share.
xdcsa dsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcsb dsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdap dly fbad dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdan dly fbad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The start-up kick overdrives pbias, so the delay is held clear until it ends.
xdst dly start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd vss dly vss vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* schmitt trigger, dly to okb
xt1p tp1 dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p okb dly tp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3p tp1 okb vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1n tn1 dly vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2n okb dly tn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3n tn1 okb vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
xop ref_ok okb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon ref_ok okb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends bm_ref
