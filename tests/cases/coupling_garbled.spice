* capacitor with a value that is not a number
.subckt small inp inn trim_l trim_r
C0 trim_l vss 10f
C1 trim_r vss ten
C2 inp vss 1f
C3 inn vss 1f
.ends small
