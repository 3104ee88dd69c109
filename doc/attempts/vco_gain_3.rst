Kvco/f attempt 3: the square-law converter with a heavier ring
==============================================================

This is one of the three recorded attempts at the ring's Kvco/f rows (``vco_gain_low`` and ``vco_gain_high``, 0.32 to 0.53 /V over every band and vctrl 0.45 to 1.3 V). The analysis that shows the rows out of reach of this ring is in the design notes, under "Kvco/f and the band step against the plan's budgets".

Change
------

The converter of attempt 1 drives a ring whose inverters and fixed loads are 1.8 times larger, with starve devices 3 times the master, and the bank unchanged, so the starve current sets a larger share of each stage's delay. The change was made to ``blocks/vco.spice`` of commit a31a005 alone and was not merged. Its diff follows.

.. code-block:: diff

   diff --git a/blocks/vco.spice b/blocks/vco.spice
   index 0f6b319..91eaba9 100644
   --- a/blocks/vco.spice
   +++ b/blocks/vco.spice
   @@ -17,9 +17,16 @@ xrfixed fixedsource vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ as the inp
    xshift gate fixgate shiftsource vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, the level shift current, which the master also carries
    xrshiftsource shiftsource vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ as the input's
    
   +* second fixed share, which lifts the bottom of the tuning curve
   +xfixed2 drain fixgate fixedsource2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfixed
   +xrfixed2 fixedsource2 vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ as the input's
   +
    * voltage to current converter
    xfollower drain vctrl source vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native, wide so v_gs stays under 0.36 v up to 1.3 v at every corner
   -xrconvert source vss vss sky130_fd_pr__res_high_po w=1.41 l=26 $ about 6k, sets kvco
   +xrconvert source vss vss sky130_fd_pr__res_high_po w=1.41 l=60 $ about 14k, the linear part of kvco
   +* the ring's frequency rises more slowly than its current at the top of the range, so a square-law branch
   +* adds slope there and keeps kvco/f flatter across vctrl
   +xboost drain vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long for low flicker, about 30 ua at 1.3 v
    xmaster drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt and wide for a low v_sg
    
    * the master's gate sits about 0.3 v below its drain, which gives the follower the drain headroom it needs at 1.3 v and 1.71 v supply
   @@ -46,11 +53,11 @@ xbandn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=
    xbandp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, drives five pmos gates
    
    * ring stage 1
   -xstarvep1 top1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the master
   -xinvp1 ring1 ring5 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short and wide so the starve devices set the delay
   -xinvn1 ring1 ring5 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, low vt, balances the pmos
   -xstarven1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos diode
   -xload1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed load, sets the step of band bit 0
   +xstarvep1 top1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 3 times the master, for the larger stage
   +xinvp1 ring1 ring5 top1 vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ short and wide so the starve devices set the delay, and large so the bank is a smaller share of the load
   +xinvn1 ring1 ring5 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ short, low vt, balances the pmos
   +xstarven1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 times the nmos diode, as the pmos
   +xload1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8 $ fixed load, scaled with the inverters
    * each bank capacitor hangs from its ring node through a pass gate with its other plate on ground, so an open
    * bit leaves a node that only leakage moves and that stays inside the rails
    xcap10 bank10 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one unit
   @@ -67,11 +74,11 @@ xpassn13 ring1 band3 bank13 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744
    xpassp13 ring1 bandb3 bank13 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as the nmos, passes the top of the swing
    
    * ring stage 2
   -xstarvep2 top2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
   -xinvp2 ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
   -xinvn2 ring2 ring1 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
   -xstarven2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
   -xload2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
   +xstarvep2 top2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as stage 1
   +xinvp2 ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ as stage 1
   +xinvn2 ring2 ring1 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as stage 1
   +xstarven2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
   +xload2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8 $ as stage 1
    xcap20 bank20 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
    xcap21 bank21 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
    xcap22 bank22 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
   @@ -86,11 +93,11 @@ xpassn23 ring2 band3 bank23 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744
    xpassp23 ring2 bandb3 bank23 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
    
    * ring stage 3
   -xstarvep3 top3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
   -xinvp3 ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
   -xinvn3 ring3 ring2 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
   -xstarven3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
   -xload3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
   +xstarvep3 top3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as stage 1
   +xinvp3 ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ as stage 1
   +xinvn3 ring3 ring2 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as stage 1
   +xstarven3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
   +xload3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8 $ as stage 1
    xcap30 bank30 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
    xcap31 bank31 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
    xcap32 bank32 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
   @@ -105,11 +112,11 @@ xpassn33 ring3 band3 bank33 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744
    xpassp33 ring3 bandb3 bank33 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
    
    * ring stage 4
   -xstarvep4 top4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
   -xinvp4 ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
   -xinvn4 ring4 ring3 bottom4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
   -xstarven4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
   -xload4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
   +xstarvep4 top4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as stage 1
   +xinvp4 ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ as stage 1
   +xinvn4 ring4 ring3 bottom4 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as stage 1
   +xstarven4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
   +xload4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8 $ as stage 1
    xcap40 bank40 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
    xcap41 bank41 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
    xcap42 bank42 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1
   @@ -124,11 +131,11 @@ xpassn43 ring4 band3 bank43 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744
    xpassp43 ring4 bandb3 bank43 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as stage 1
    
    * ring stage 5
   -xstarvep5 top5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as stage 1
   -xinvp5 ring5 ring4 top5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
   -xinvn5 ring5 ring4 bottom5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
   -xstarven5 bottom5 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
   -xload5 ring5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
   +xstarvep5 top5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as stage 1
   +xinvp5 ring5 ring4 top5 vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ as stage 1
   +xinvn5 ring5 ring4 bottom5 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as stage 1
   +xstarven5 bottom5 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
   +xload5 ring5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8 $ as stage 1
    xcap50 bank50 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as stage 1
    xcap51 bank51 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ as stage 1
    xcap52 bank52 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45 $ as stage 1

Result
------

Each figure comes from ``signoff sim signoff/aurtx.toml vco --corner X`` run by hand on the changed netlist (schematic), and the model figure from ``signoff sim signoff/aurtx.toml model --corner tt``.

tt: Kvco/f 0.342 to 0.521 /V, band step 4.44 to 8.68 %, cover 391 to 1278 MHz, 1.237 mW. ss: Kvco/f 0.261 to 0.450 /V, band step 4.68 to 9.46 %, cover 299 to 963 MHz. ff: Kvco/f 0.362 to 0.568 /V, band step 4.21 to 8.29 %, cover 535 to 1737 MHz. The Kvco/f rows miss at ss and ff, a spread of 2.18 across the corners against the budget's 1.66. The model bench at tt read 14.31 ps of jitter (11.97 ps from the converter) against 8.68 ps, without the noise of the two new branches, which the jitter bench's device groups do not name.
