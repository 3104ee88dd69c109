* The cells of bench pump
* pfdcp, extracted by Magic
.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
X0 xpfd_ref_a ref vdd vdd sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X1 up xpfd_ref_q vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X2 xcp_psum upb xcp_uphold vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X3 net_41_71_0_95 iunit vss vss sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=1
X4 xcp_off vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X5 xcp_psum xcp_pgate net_10_27_24_58 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=1
X6 xpfd_fb_b fb vss vss sky130_fd_pr__nfet_01v8
+ ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
C0 up vss 24.1f
C1 xcp_psum xcp_pgate 14.7f
.ends pfdcp

.subckt bias pd nbias pbias vdd vss
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
xrs source vss vss sky130_fd_pr__res_high_po w=1.41 l=44
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xota nbias pbias out nbias vdd vss ota
.ends bias
