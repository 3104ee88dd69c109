.subckt lpf vctrl preset vdd vss

* zero resistor and integrating capacitor
xr1 vctrl c1top vss sky130_fd_pr__res_high_po w=1.41 l=55.11 $ r1, 12.95 kohm, 278 ohm plus 230 ohm per um of length at typical
* c1 is 18 units of 30 x 30 um at 1.82 pf each, 32.8 pf in all
xc1u1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u2 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u3 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u4 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u5 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u6 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u7 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u8 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u9 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u10 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u11 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u12 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u13 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u14 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u15 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u16 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u17 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u18 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss

* ripple capacitor
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ c2 near c1/34, 0.96 pf, for margin at the widest loop

* preset
* the divider is switched at both ends, so it draws current only during preset.
* between presets the pass switch is an nmos with divmid pulled to vdd, so its gate sits
* at least 0.45 v below its source at c1top and it leaks almost nothing at 125 c.
xpresetn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xpresetp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xtopsw divtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 2 % of the upper leg
xrtop divtop divmid vss sky130_fd_pr__res_high_po w=1.41 l=21.02 $ upper leg, sets 0.486 vdd with the lower
xrbottom divmid divbottom vss sky130_fd_pr__res_high_po w=1.41 l=19.98 $ lower leg, about 2.5 kohm thevenin with the upper
xbottomsw divbottom preset vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 1 % of the lower leg
xpass divmid preset c1top vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 300 ohm at 0.83 v and 1.71 v
xpark divmid preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks divmid at vdd, carries only leakage

.ends lpf
