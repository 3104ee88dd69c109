.subckt divm in nsel0 nsel1 rst fb vdd vss
cin in vss 3f $ input of the first counter stage
bmodulus modulus vss v = 12 + 2*(v(nsel0,vss) > 0.5*v(vdd,vss)) + 4*(v(nsel1,vss) > 0.5*v(vdd,vss))

* fb rises when the ring phase, taken the fitted delay earlier, passes a multiple of the modulus
bphase phase vss v = (v(ring_phase) - 1e9*v(ring_ghz)*{delay})/v(modulus,vss)
* fb stays low through the first two counts, so the reference reaches the detector first
bout drive vss v = v(vdd,vss)*0.5*(1 + tanh(80*sin(6.283185307*v(phase,vss))))*(v(phase,vss) > 1.75)
rout drive fb 300 $ output resistance of the real output inverter
.ends divm
