Kvco/f attempt 2: a larger I_fix share in the affine converter
==============================================================

This is one of the three recorded attempts at the ring's Kvco/f rows (``vco_gain_low`` and ``vco_gain_high``, 0.32 to 0.53 /V over every band and vctrl 0.45 to 1.3 V). The analysis that shows the rows out of reach of this ring is in the design notes, under "Kvco/f and the band step against the plan's budgets".

Change
------

The converter stays affine, and its resistor went from about 6 to 10 kOhm, so the fixed share carries more of the ring current and the low end of each band moves less with vctrl. The change was made to ``blocks/vco.spice`` of commit a31a005 alone and was not merged. Its diff follows.

.. code-block:: diff

   diff --git a/blocks/vco.spice b/blocks/vco.spice
   index 0f6b319..9f86a4f 100644
   --- a/blocks/vco.spice
   +++ b/blocks/vco.spice
   @@ -19,7 +19,7 @@ xrshiftsource shiftsource vss vss sky130_fd_pr__res_high_po w=1.38 l=56.3 $ as t
    
    * voltage to current converter
    xfollower drain vctrl source vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native, wide so v_gs stays under 0.36 v up to 1.3 v at every corner
   -xrconvert source vss vss sky130_fd_pr__res_high_po w=1.41 l=26 $ about 6k, sets kvco
   +xrconvert source vss vss sky130_fd_pr__res_high_po w=1.41 l=45 $ about 10k, sets kvco, with a larger share of the fixed current at the bottom of the range
    xmaster drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt and wide for a low v_sg
    
    * the master's gate sits about 0.3 v below its drain, which gives the follower the drain headroom it needs at 1.3 v and 1.71 v supply

Result
------

Each figure comes from ``signoff sim signoff/aurtx.toml vco --corner X`` run by hand on the changed netlist (schematic).

tt: Kvco/f 0.256 to 0.629 /V, band step 5.18 to 13.61 %, cover 257 to 1066 MHz, duty 50.17 to 50.96 %, excursion 54.1 mV, 1.027 mW, I_fix settling -0.016 %. Both Kvco/f rows stay missed, because beta of an affine converter is 1/(vctrl + v0) and the ring's exponent falls with current.
