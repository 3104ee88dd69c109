.subckt bias pd nbias pbias vdd vss
bn nbias vss v = 0.62*(v(pd,vss) < 0.9)
bp pbias vss v = v(vdd,vss) - 0.7*(v(pd,vss) < 0.9)
.ends bias
