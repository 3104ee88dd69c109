.subckt iref pd nbias iunit ifix vdd vss
bunit vdd iunit i = 5u*v(vdd,vss)/1.8*(v(pd,vss) < 0.9)
bfix vdd ifix i = 20u*v(vdd,vss)/1.8*(v(pd,vss) < 0.9)
.ends iref
