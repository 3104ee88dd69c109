Kvco/f attempt 1: a square-law branch in the converter
======================================================

This is one of the three recorded attempts at the ring's Kvco/f rows (``vco_gain_low`` and ``vco_gain_high``, 0.32 to 0.53 /V over every band and vctrl 0.45 to 1.3 V). The analysis that shows the rows out of reach of this ring is in the design notes, under "Kvco/f and the band step against the plan's budgets".

Change
------

A square-law branch (xboost, an nfet_01v8 of 1.5 by 3 um with its gate on vctrl) was added beside the native follower, so that the master current rises faster at the top of the window where the ring's frequency follows its current least. A second copy of the I_fix share (xfixed2) lifts the bottom of the curve, and the converter resistor went from about 6 to about 14 kOhm, so the linear part of Kvco is smaller. The change was made to ``blocks/vco.spice`` of commit a31a005 alone and was not merged. Its diff follows.

.. code-block:: diff

   diff --git a/blocks/vco.spice b/blocks/vco.spice
   index 0f6b319..583d2f1 100644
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

Result
------

Each figure comes from ``signoff sim signoff/aurtx.toml vco --corner X`` run by hand on the changed netlist (schematic).

tt: Kvco/f 0.329 to 0.493 /V, band step 5.21 to 13.32 %, cover 287 to 1163 MHz, duty 50.02 to 50.81 %, excursion 56.1 mV, 0.915 mW, I_fix settling 0.015 %. The Kvco/f rows are met at tt and the band step row is not. It was not run at ss and ff alone, and attempt 3 carries the same converter to those corners.
