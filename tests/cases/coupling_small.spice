* two-sided first stage with a switching neighbour
.subckt small vdd vss inp inn trim_l trim_r
X0 trim_l inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X1 trim_r inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
C0 trim_l vss 10f
C1 trim_r vss 10e-15
C2 trim_r up 2.5f
C3 trim_l up 0.5fF
C4 trim_l trim_r 1f
C5 inp vss 4e-15
C6 inn vss 3f
C7 inn nbias 1f
C8 inp nbias 0.25f
C9 trim_r up 0.5f
.ends small
