* The cells of bench pump
.subckt pfd ref fb up upb dn dnb vdd vss
xm1 a ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pfd

.subckt cp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
xnrefa xnrefx iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends cp

.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss cp
.ends pfdcp
