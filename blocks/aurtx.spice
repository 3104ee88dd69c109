.subckt aurtx ref clk_out fb band0 band1 band2 band3 nsel0 nsel1 hold preset pd fast clk_en rst trim0 trim1 trim2 trim3 trim4 level vdd vss

* references
xbias pd nbias pbias vdd vss bias
xiref pd trim0 trim1 trim2 trim3 trim4 nbias iunit ifix vdd vss iref

* detector, pump and filter
xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss pfdcp
xlpf vctrl preset level vdd vss lpf

* oscillator and dividers
xvco vctrl band0 band1 band2 band3 ifix fast ring vdd vss vco
xdiv2 ring rst half vdd vss div2
xdivm half nsel0 nsel1 rst fb vdd vss divm

* output gate and buffer
xclkout ring clk_en rst clk_out vdd vss clkout

* wire loads
* estimated from a floorplan of about 150 um by 250 um at 0.2 fF/um on metal 2 and 3
* the nets inside the drawn pfdcp cell carry their own, so they have none here
cw_nbias nbias vss 20f
cw_iunit iunit vss 10f
cw_ifix ifix vss 20f
cw_vctrl vctrl vss 30f
cw_ring ring vss 15f
cw_half half vss 10f
cw_fb fb vss 20f
cw_ref ref vss 20f
.ends aurtx
