.subckt div2 in rst out vdd vss
xib1n ckb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the real input stage as the ring's load
xib1p ckb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the real input stage as the ring's load
cckb ckb vss 4f
* held low as the ring's output is, since divm reads ring_phase
bout drive vss v = 0
rout drive out 1k
.ends div2
