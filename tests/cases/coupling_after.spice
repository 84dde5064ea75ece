* the same first stage with its switching neighbour shielded
.subckt small vdd vss inp inn trim_l trim_r
X0 trim_l inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X1 trim_r inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
C0 trim_l vss 8f
C1 trim_r vss 8f
C2 trim_r up 0.25f
C3 trim_l up 0.75f
C4 inp vss 3f
C5 inn vss 3f
C6 inn nbias 0.5f
.ends small
