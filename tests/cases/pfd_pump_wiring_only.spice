* an extracted pfdcp whose capacitors all lie on the pump's nets
.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
X0 xpfd_rstb xpfd_rst vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xcp_psum up vctrl vdd sky130_fd_pr__pfet_01v8 ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=1
Cw0 xcp_psum vss 60e-15
Cw1 vctrl vss 100e-15
.ends pfdcp
