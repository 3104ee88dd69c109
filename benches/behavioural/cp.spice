.subckt cp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
rsink iunit vss 120k
bpump vss vctrl i = (6 + (v(nsel0,vss) > 0.9) + 2*(v(nsel1,vss) > 0.9))*5u*v(vdd,vss)/1.8*((v(up,vss) > 0.9) - (v(dn,vss) > 0.9))*(v(hold,vss) < 0.9)
.ends cp
