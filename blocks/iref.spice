.subckt iref pd nbias iunit ifix vdd vss

* divider, 0.3 of vdd from ten equal units
xrt1 vdd tap1 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit resistor shared with rref
xrt2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrt3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrt4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrt5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrt6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrt7 tap6 vset vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrb1 vset tap8 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrb2 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xrb3 tap9 divbot vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ unit
xmdiv divbot pdb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tens of ohms against the 80 kohm bottom leg
xcset vset vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, a pole near 6 mhz with the 57 kohm tap resistance

* voltage to current
xamp vset vsense vgate nbias vdd vss ota
xmf vmirror vgate vsense vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps vgate below 1.3 v at ss and -40 c
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, dominant pole of the loop
xrref1 vsense rmid vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ rref, two units for 10 ua
xrref2 rmid vss vss sky130_fd_pr__res_high_po w=0.69 l=56.3 $ second unit

* pmos mirror, 5 ua units
xmm1 vmirror vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching and low flicker noise
xmm2 vmirror vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of the 10 ua master
xmu iunit vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 5 ua
xmx1 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 20 ua
xmx2 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
xmx3 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third unit
xmx4 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fourth unit

* power-down
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmoffg vgate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the follower off
xmoffm vmirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the mirror off

.ends
