.subckt lpf vctrl preset vdd vss
r1 vctrl c1top 12.4k
c1 c1top vss 40p
c2 vctrl vss 1.67p
bpre vpre vss v = 0.486*v(vdd,vss)
spre c1top vpre preset vss presetswitch
.model presetswitch sw(vt=0.9 vh=0.1 ron=2k roff=1e12)
.ends lpf
