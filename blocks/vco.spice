.subckt vco vctrl band0 band1 band2 band3 ifix fast out vdd vss

* fixed current input and its filter
xdiode ifix ifix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the size the iref bench loads, long for matching
xrfilter ifix fixgate vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500k, with the cap below the pole is 32 khz, 43 khz at the low r and c corner
xcfilter fixgate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pf
xbypass ifix fast fixgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2k, the filter settles in about 0.1 us while fast is high

* fixed share of the ring current
xfixed drain fixgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the input
xshift gate fixgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1, the level shift current, which the master also carries

* voltage to current converter
xfollower drain vctrl source vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native, wide so v_gs stays under 0.36 v up to 1.3 v at every corner
xrconvert source vss vss sky130_fd_pr__res_high_po w=1.41 l=26 $ about 6k, sets kvco
xmaster drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt and wide for a low v_sg

* the master's gate sits about 0.3 v below its drain, which gives the follower the drain headroom it needs at 1.3 v and 1.71 v supply
xrshift drain gate vss sky130_fd_pr__res_high_po w=0.35 l=16 $ about 17k, 0.34 v at 20 ua
xcshift drain gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, keeps the master loop free of peaking with the starve gates on it

* nmos bias
xcopy nbias gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the master
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for flicker and matching

* ring stage 1
xstarvep1 top1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the master
xinvp1 ring1 ring5 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short and wide so the starve devices set the delay
xinvn1 ring1 ring5 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, low vt, balances the pmos
xstarven1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos diode
xload1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ fixed load, sets the step of band bit 0
xcap10 ring1 bank10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one unit
xcap11 ring1 bank11 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ bit 1, two units
xcap12 ring1 bank12 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ bit 2, four units
xcap13 ring1 bank13 sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ bit 3, eight units
xswitch10 bank10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, scales with the bit
xkeep10 keep10 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens the keeper while the bit is off
xclamp10 bank10 bank10 keep10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diode, holds an open bank node near vdd minus a threshold so the switch junction never rectifies the ring swing
xswitch11 bank11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice bit 0
xkeep11 keep11 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp11 bank11 bank11 keep11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch12 bank12 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times bit 0
xkeep12 keep12 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp12 bank12 bank12 keep12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch13 bank13 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight times bit 0
xkeep13 keep13 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp13 bank13 bank13 keep13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1

* ring stage 2
xstarvep2 top2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp2 ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn2 ring2 ring1 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ as stage 1
xcap20 ring2 bank20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap21 ring2 bank21 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap22 ring2 bank22 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap23 ring2 bank23 sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xswitch20 bank20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xkeep20 keep20 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp20 bank20 bank20 keep20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch21 bank21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xkeep21 keep21 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp21 bank21 bank21 keep21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch22 bank22 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xkeep22 keep22 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp22 bank22 bank22 keep22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch23 bank23 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xkeep23 keep23 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp23 bank23 bank23 keep23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1

* ring stage 3
xstarvep3 top3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp3 ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn3 ring3 ring2 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ as stage 1
xcap30 ring3 bank30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap31 ring3 bank31 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap32 ring3 bank32 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap33 ring3 bank33 sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xswitch30 bank30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xkeep30 keep30 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp30 bank30 bank30 keep30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch31 bank31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xkeep31 keep31 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp31 bank31 bank31 keep31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch32 bank32 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xkeep32 keep32 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp32 bank32 bank32 keep32 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch33 bank33 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xkeep33 keep33 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp33 bank33 bank33 keep33 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1

* ring stage 4
xstarvep4 top4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp4 ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn4 ring4 ring3 bottom4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ as stage 1
xcap40 ring4 bank40 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap41 ring4 bank41 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap42 ring4 bank42 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap43 ring4 bank43 sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xswitch40 bank40 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xkeep40 keep40 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp40 bank40 bank40 keep40 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch41 bank41 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xkeep41 keep41 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp41 bank41 bank41 keep41 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch42 bank42 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xkeep42 keep42 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp42 bank42 bank42 keep42 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch43 bank43 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xkeep43 keep43 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp43 bank43 bank43 keep43 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1

* ring stage 5
xstarvep5 top5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
xinvp5 ring5 ring4 top5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xinvn5 ring5 ring4 bottom5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
xstarven5 bottom5 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xload5 ring5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ as stage 1
xcap50 ring5 bank50 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
xcap51 ring5 bank51 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
xcap52 ring5 bank52 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
xcap53 ring5 bank53 sky130_fd_pr__cap_mim_m3_1 w=1 l=9.05 $ as stage 1
xswitch50 bank50 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xkeep50 keep50 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp50 bank50 bank50 keep50 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch51 bank51 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 1
xkeep51 keep51 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp51 bank51 bank51 keep51 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch52 bank52 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as stage 1
xkeep52 keep52 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp52 bank52 bank52 keep52 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xswitch53 bank53 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
xkeep53 keep53 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1
xclamp53 bank53 bank53 keep53 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 1

* level restorer
xrestorep1 restore1 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, loads ring5 lightly
xrestoren1 restore1 ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, threshold near mid supply
xrestorep2 restore2 restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two
xrestoren2 restore2 restore1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xrestorep3 out restore2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives div2 and clkout with the wire
xrestoren3 out restore2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives div2 and clkout with the wire

.ends
