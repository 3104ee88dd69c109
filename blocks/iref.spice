.subckt iref pd trim0 trim1 trim2 trim3 trim4 nbias iunit ifix vdd vss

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
xmx1 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 20 ua
xmx2 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
xmx3 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third unit
xmx4 ifix vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fourth unit

* pump unit, 5 ua x (8 + t) / 16
* every weight is built from one quarter unit, w=2 l=8 at 1.25 ua, in parallel or in series.
* a w=1 l=4 quarter unit gave 9 % more than the w=4 unit at code 8 from its narrow width,
* so the quarter unit keeps a width of 2 and takes its ratio from length.
* each bit is switched at its gate, so no switch sits in the current path or costs compliance.
xmfix1 iunit vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed part, 8 of 16, first quarter unit
xmfix2 iunit vmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed part, second quarter unit
xmb4u1 iunit gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim4, 16 of 16, four quarter units
xmb4u2 iunit gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim4
xmb4u3 iunit gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim4
xmb4u4 iunit gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim4
xmb3u1 iunit gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim3, 8 of 16, two quarter units
xmb3u2 iunit gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim3
xmb2u1 iunit gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim2, 4 of 16, one quarter unit
xmb1s1 iunit gate1 b1mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim1, 2 of 16, two quarter units in series for an eighth unit
xmb1s2 b1mid gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim1, source end
xmb0s1 iunit gate0 b0mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim0, 1 of 16, four in series, as one w=2 l=32 device
xmb0s2 b0mid1 gate0 b0mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim0
xmb0s3 b0mid2 gate0 b0mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim0
xmb0s4 b0mid3 gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim0, source end

* trim gate switches
* a set bit passes vmirror to its units' gates, a clear bit parks them at vdd.
xtrim0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xtrim0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xpass0n vmirror trim0 gate0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpass0p vmirror trim0b gate0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpark0 gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clear bit's units off
xtrim1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xtrim1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xpass1n vmirror trim1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpass1p vmirror trim1b gate1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpark1 gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clear bit's units off
xtrim2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xtrim2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xpass2n vmirror trim2 gate2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpass2p vmirror trim2b gate2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpark2 gate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clear bit's units off
xtrim3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xtrim3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xpass3n vmirror trim3 gate3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpass3p vmirror trim3b gate3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpark3 gate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clear bit's units off
xtrim4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xtrim4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xpass4n vmirror trim4 gate4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpass4p vmirror trim4b gate4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpark4 gate4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clear bit's units off

* power-down
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmoffg vgate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the follower off
xmoffm vmirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the mirror off

.ends
