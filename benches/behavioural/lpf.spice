.subckt lpf vctrl preset level vdd vss

* r1, c1 and c2 at typical, as drawn in the transistor-level filter (blocks/lpf.spice)
r1 vctrl c1top 9.31k
c1 c1top vss 57.0p
c2 vctrl vss 2.24p

* preset
* the switch resistance stands for the divider's thevenin resistance and the pass device in series
bpre vpre vss v = (0.486 - 0.186*(v(level,vss) > 0.9))*v(vdd,vss)
spre c1top vpre preset vss presetswitch
.model presetswitch sw(vt=0.9 vh=0.1 ron=1.74k roff=1e12)
.ends lpf
