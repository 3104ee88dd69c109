.subckt cp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss

* unit reference
* each current unit is a self-cascode pair with both gates on one line, a w=4 l=2 device
* under one with 8 times its w/l. it mirrors like one long device with about 0.15 v of
* compliance, and the wide top multiplies the output resistance by 8.
* the bottom device sets nearly all of the unit's mismatch, so it is drawn long and wide.
* the top stays short, since its drain loads psum or nsum.
xnrefa xnrefx iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua unit at vgs near 0.7 v, 8 um2 for a small threshold spread
xnrefb iunit iunit xnrefx vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l

* pmos reference
xnfeed1a xnfeed1x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the sinks
xnfeed1b pgate iunit xnfeed1x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnfeed2a xnfeed2x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the sinks
xnfeed2b pgate iunit xnfeed2x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xpref1a xpref1x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for low overdrive at 1.71 v, long for a small threshold spread
xpref1b pgate pgate xpref1x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpref2a xpref2x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for low overdrive at 1.71 v, long for a small threshold spread
xpref2b pgate pgate xpref2x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l

* sink units
xnfix1a xnfix1x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed unit
xnfix1b nsum iunit xnfix1x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnfix2a xnfix2x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed unit
xnfix2b nsum iunit xnfix2x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnfix3a xnfix3x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed unit
xnfix3b nsum iunit xnfix3x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnfix4a xnfix4x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed unit
xnfix4b nsum iunit xnfix4x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnfix5a xnfix5x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed unit
xnfix5b nsum iunit xnfix5x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnfix6a xnfix6x iunit vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed unit
xnfix6b nsum iunit xnfix6x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xnone1a xnone1x ngate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit added by nsel0
xnone1b nsum ngate0 xnone1x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xntwo1a xntwo1x ngate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit added by nsel1
xntwo1b nsum ngate1 xntwo1x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l
xntwo2a xntwo2x ngate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit added by nsel1
xntwo2b nsum ngate1 xntwo2x vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode top, 8x the bottom's w/l

* source units
xpfix1a xpfix1x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed unit
xpfix1b psum pgate xpfix1x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpfix2a xpfix2x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed unit
xpfix2b psum pgate xpfix2x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpfix3a xpfix3x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed unit
xpfix3b psum pgate xpfix3x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpfix4a xpfix4x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed unit
xpfix4b psum pgate xpfix4x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpfix5a xpfix5x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed unit
xpfix5b psum pgate xpfix5x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpfix6a xpfix6x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed unit
xpfix6b psum pgate xpfix6x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xpone1a xpone1x pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit added by nsel0
xpone1b psum pgate0 xpone1x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xptwo1a xptwo1x pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit added by nsel1
xptwo1b psum pgate1 xptwo1x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l
xptwo2a xptwo2x pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit added by nsel1
xptwo2b psum pgate1 xptwo2x vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode top, 8x the bottom's w/l

* unit select
* the selectable units are switched at their gates, so no switch sits in a current path
xsel0n nsel0b nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xsel0p nsel0b nsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xsel1n nsel1b nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xsel1p nsel1b nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xnpass0n iunit nsel0 ngate0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xnpass0p iunit nsel0b ngate0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xnoff0 ngate0 nsel0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the unused sink off
xppass0n pgate nsel0 pgate0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xppass0p pgate nsel0b pgate0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpoff0 pgate0 nsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the unused source off
xnpass1n iunit nsel1 ngate1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xnpass1p iunit nsel1b ngate1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xnoff1 ngate1 nsel1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the unused sink off
xppass1n pgate nsel1 pgate1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xppass1p pgate nsel1b pgate1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass, no dc current
xpoff1 pgate1 nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the unused source off

* steering switches
* all four are the same size, so the feedthrough of upb falling and dn rising cancels on vctrl.
* a threshold offset between a switch and its off twin steps psum or nsum at each steering,
* and the step's charge stays in the filter, so the switches are wide for a small drop.
xupon psum upb uphold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a small drop and a small spread of it
xupoff psum up upidle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xupon
xdnon nsum dn dnhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xupon
xdnoff nsum dnb dnidle vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdnon

* hold
* hold opens a series switch in each vctrl path and a parallel path to the off side.
* the open switch then sees only a switch drop, which keeps the hold leakage low.
* the off paths carry always-on copies of the series switches, so psum and nsum sit at
* the same voltage on either side and share no charge when the current is steered.
xholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xupser uphold hold vctrl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ static, wide for a small drop and a small spread of it
xupidle upidle vss off vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xupser
xdnser dnhold holdb vctrl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ static, wide for a small drop and a small spread of it
xdnidle dnidle vdd off vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xdnser
xuppark psum holdb off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the steering switch
xdnpark nsum hold off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the steering switch

* off-side buffer
* the buffer cannot follow a full pump current within a nanosecond, so the off node carries
* its own capacitor to ride through an unmatched up or down pulse.
xbuffer vctrl off off nbias vdd vss ota
xoffcap1 off vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 0.98 pf, 20 mv droop from a 1 ns unmatched pulse with its twin
xoffcap2 off vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ twin of xoffcap1

.ends cp
