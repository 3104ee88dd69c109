.subckt vco vctrl band0 band1 band2 band3 ifix fast out vdd vss
rfix ifix vss 30k
bcode code vss v = (v(band0,vss) > 0.9) + 2*(v(band1,vss) > 0.9) + 4*(v(band2,vss) > 0.9) + 8*(v(band3,vss) > 0.9)
bomega omega vss v = 6.2832*1.0e9*pow(0.94, v(code,vss))*(1 + 0.4*(v(vctrl,vss) - 0.875))
cx x vss 1n
cy y vss 1n
bx vss x i = 1n*(-v(omega,vss)*v(y,vss)/1.0 + 1e8*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(x,vss))
by vss y i = 1n*(v(omega,vss)*v(x,vss)/1.0 + 1e8*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(y,vss))
ikick vss x pulse(0 1m 0 10p 10p 100p 1)
bout out vss v = v(vdd,vss)*0.5*(1 + tanh(30*v(x,vss)))
.ends vco
