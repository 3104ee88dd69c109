.subckt iref pd trim0 trim1 trim2 trim3 trim4 nbias iunit ifix vdd vss
bunit vdd iunit i = 5u*v(vdd,vss)/1.8*(v(pd,vss) < 0.9)*(8 + (v(trim0,vss) > 0.9) + 2*(v(trim1,vss) > 0.9) + 4*(v(trim2,vss) > 0.9) + 8*(v(trim3,vss) > 0.9) + 16*(v(trim4,vss) > 0.9))/16
bfix vdd ifix i = 20u*v(vdd,vss)/1.8*(v(pd,vss) < 0.9)
.ends iref
