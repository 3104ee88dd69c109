.subckt vco vctrl band0 band1 band2 band3 ifix fast out vdd vss

* fixed current input and its filter
xdiode ifix ifix diodesource vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching, 8 by 2 for a quarter of the flicker of 4 by 1
xrdiode diodesource vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ half the iref unit, so its drop stays near 0.15 of vdd and the iref outputs 0.3 v above saturation at ss
xrfilter ifix fixgate vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500k, which with the 10 pf below puts the pole near 32 khz, or 43 khz at low r and c
xcfilter fixgate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pf
* the bypass pmos has an n-well of its own on ifix, since with its body on vdd it was near threshold at
* ss and -40 c
xbypass ifix fast fixgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, passes the start of the ramp and is off once the input nears 1 v
xbypassp fixgate fastb ifix ifix sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5k at ss and -40 c, and with the input's own 22k a time constant of about 0.3 us
xfastn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pmos gate
xfastp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* fixed share of the ring current
* their noise reaches the ring unfiltered, so source resistors matched to the input's cut it about threefold
xfixed drain fixgate fixedsource vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the input
xrfixed fixedsource vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ as the input's
xshift gate fixgate shiftsource vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, the level shift current, which the master also carries
xrshiftsource shiftsource vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ as the input's

* voltage to current converter
xfollower drain vctrl source vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native, wide so v_gs stays under 0.36 v up to 1.3 v at every corner
xrconvert source vss vss sky130_fd_pr__res_high_po w=1.41 l=26 $ about 6k, sets kvco
xmaster drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt and wide for a low v_sg

* the master's gate sits about 0.3 v below its drain, which gives the follower the drain headroom it needs at 1.3 v and 1.71 v supply
xrshift drain gate vss sky130_fd_pr__res_high_po w=0.35 l=16 $ about 17k, 0.34 v at 20 ua
xcshift drain gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, keeps the master loop free of peaking with the starve gates on it

* nmos bias
xcopy nbias gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the master
* the diode's flicker reaches all five nmos starve gates at once, so it is two stacks of two units of the
* starve length, four times the gate area at the same w/l
xndiode1 nbias nbias ndiodestack1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper unit of stack 1
xndiode2 ndiodestack1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower unit of stack 1
xndiode3 nbias nbias ndiodestack2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper unit of stack 2
xndiode4 ndiodestack2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower unit of stack 2

* band complements for the pass gates
xbandn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives five pmos gates
xbandp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, drives five pmos gates
xbandn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives five pmos gates
xbandp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, drives five pmos gates
xbandn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives five pmos gates
xbandp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, drives five pmos gates
xbandn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives five pmos gates
xbandp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, drives five pmos gates

* ring stage 1
xstarvep1 top1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the master
xinvp1 ring1 ring5 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short and wide so the starve devices set the delay
xinvn1 ring1 ring5 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, low vt, balances the pmos
xstarven1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos diode
xload1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed load, sets the step of band bit 0
* each bank capacitor hangs from its ring node through a pass gate with its other plate on ground, so an open
* bit leaves a node that only leakage moves and that stays inside the rails
xcap10 bank10 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one unit
xcap11 bank11 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ bit 1, two units
xcap12 bank12 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ bit 2, four units
xcap13 bank13 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ bit 3, eight units
xpassn10 ring1 band0 bank10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charges the unit capacitor well within a stage delay
xpassp10 ring1 bandb0 bank10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the nmos, passes the top of the swing
xpassn11 ring1 band1 bank11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice bit 0, as its capacitor
xpassp11 ring1 bandb1 bank11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos, passes the top of the swing
xpassn12 ring1 band2 bank12 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times bit 0, as its capacitor
xpassp12 ring1 bandb2 bank12 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the nmos, passes the top of the swing
xpassn13 ring1 band3 bank13 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight times bit 0, as its capacitor
xpassp13 ring1 bandb3 bank13 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as the nmos, passes the top of the swing

* ring stage 2
xstarvep2 top2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp2 ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn2 ring2 ring1 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap20 bank20 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap21 bank21 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap22 bank22 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap23 bank23 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xpassn20 ring2 band0 bank20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassp20 ring2 bandb0 bank20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassn21 ring2 band1 bank21 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassp21 ring2 bandb1 bank21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassn22 ring2 band2 bank22 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassp22 ring2 bandb2 bank22 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassn23 ring2 band3 bank23 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xpassp23 ring2 bandb3 bank23 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1

* ring stage 3
xstarvep3 top3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp3 ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn3 ring3 ring2 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap30 bank30 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap31 bank31 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap32 bank32 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap33 bank33 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xpassn30 ring3 band0 bank30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassp30 ring3 bandb0 bank30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassn31 ring3 band1 bank31 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassp31 ring3 bandb1 bank31 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassn32 ring3 band2 bank32 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassp32 ring3 bandb2 bank32 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassn33 ring3 band3 bank33 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xpassp33 ring3 bandb3 bank33 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1

* ring stage 4
xstarvep4 top4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp4 ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn4 ring4 ring3 bottom4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap40 bank40 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap41 bank41 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap42 bank42 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap43 bank43 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xpassn40 ring4 band0 bank40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassp40 ring4 bandb0 bank40 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassn41 ring4 band1 bank41 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassp41 ring4 bandb1 bank41 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassn42 ring4 band2 bank42 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassp42 ring4 bandb2 bank42 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassn43 ring4 band3 bank43 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xpassp43 ring4 bandb3 bank43 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1

* ring stage 5
xstarvep5 top5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp5 ring5 ring4 top5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn5 ring5 ring4 bottom5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven5 bottom5 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload5 ring5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap50 bank50 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap51 bank51 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap52 bank52 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap53 bank53 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xpassn50 ring5 band0 bank50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassp50 ring5 bandb0 bank50 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xpassn51 ring5 band1 bank51 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassp51 ring5 bandb1 bank51 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xpassn52 ring5 band2 bank52 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassp52 ring5 bandb2 bank52 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xpassn53 ring5 band3 bank53 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xpassp53 ring5 bandb3 bank53 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1

* level restorer
xrestorep1 restore1 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, loads ring5 lightly
xrestoren1 restore1 ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, threshold near mid supply
xrestorep2 restore2 restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two
xrestoren2 restore2 restore1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xrestorep3 out restore2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives div2 and clkout with the wire
xrestoren3 out restore2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives div2 and clkout with the wire

.ends
