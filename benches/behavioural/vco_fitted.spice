.global ring_phase ring_ghz
.subckt vco vctrl band0 band1 band2 band3 ifix fast out vdd vss
xdiode ifix ifix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the ring's own I_fix input as the load of iref

* tuning curve of the chosen band from the fit, in GHz
atuning vctrl ring_ghz tuning
.model tuning pwl(x_array=[{vctrl}] y_array=[{ghz}] input_domain=0.01 fraction=TRUE)

* ring phase in cycles
aphase ring_ghz ring_phase cycles
.model cycles int(in_offset=0 gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1 out_ic=0)

* the dividers read ring_phase, so their edges carry no event-timing error. the clock
* output is held low, since only the gated clkout and the div2 input stage load it, and
* an 800 MHz wave here set the settling run's time step to a fortieth of a period
bout drive vss v = 0
rout drive out 300 $ output resistance of the last ring stage
.ends vco
