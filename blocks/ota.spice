.subckt ota inp inn out nbias vdd vss

* bias
xmnb1 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua, half the bias reference device
xmpb1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos unit of 5 ua
xmnb2 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 ua
xmpcb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ weak diode leaves 0.18 to 0.41 v across the top sources and the rest to the cascodes at a 1.3 v output and 125 c
xmpb3 ncas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 ua
xmncb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode leaves 0.2 to 0.3 v across the bottom mirror

* input pairs
xmnt ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua, copy of the bias reference device
xmn1 ftopl inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold keeps this pair on down to about 0.7 v. 6 wide for gm, since above 1 v this pair alone sets the offset from the pump's iup - idn
xmn2 ftopr inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xmn1
xmpta ptail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua in two units
xmptb ptail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
xmp1 fbotl inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps this pair on up to about 1 v at 1.71 v
xmp2 fbotr inn ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmp1

* folded cascode
xmps1a ftopl pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15 ua in three units, more than the whole n tail
xmps1b ftopl pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
xmps1c ftopl pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ third unit
xmps2a ftopr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmps1a
xmps2b ftopr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
xmps2c ftopr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ third unit
xmpc1 mirror pcas ftopl vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and short, low saturation voltage at a 1.3 v output with 1.71 v and 125 c, and a high folding pole
xmpc2 out pcas ftopr vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xmpc1
xmnc1 mirror ncas fbotl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and short, low saturation voltage at the 0.45 v output
xmnc2 out ncas fbotr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmnc1
xmnm1 fbotl mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 to 25 ua, short for a high mirror pole
xmnm2 fbotr mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmnm1

.ends
