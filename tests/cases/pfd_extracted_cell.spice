* pfdcp cut to a few nets in the form of the extraction, with round values
.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
X0 xpfd_rstb xpfd_rst vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xpfd_rst xpfd_rst1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X2 up xpfd_ref_comp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 xcp_psum up vctrl vdd sky130_fd_pr__pfet_01v8
+ ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=1
Cw0 xpfd_rstb vss 25e-15
Cw1 xpfd_rstb xpfd_rst 12f
Cw2 vss xpfd_rst 3.0e-14
Cw3 up xcp_psum 0.021p
Cw4 up dn 3e-15
Cw5 xcp_psum vss 60e-15
Cw6 vctrl
+ vss 100e-15
.ends pfdcp

.subckt other a vss
Cw0 xpfd_rst vss 1e-12
.ends other
