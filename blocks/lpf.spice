.subckt lpf vctrl preset vdd vss

* zero resistor and integrating capacitor
xr1 vctrl c1top vss sky130_fd_pr__res_high_po w=1.41 l=35.44 $ r1, 8.43 kohm, 278 ohm plus 230 ohm per um of length at typical
* c1 is 28 units of 30 x 30 um at 1.82 pf each, 51.0 pf in all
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
xc1u19 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u20 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u21 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u22 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u23 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u24 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u25 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u26 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u27 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss
xc1u28 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit, bottom plate on vss

* ripple capacitor
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9 $ c2 near c1/34, 1.48 pf, for margin at the widest loop

* preset
* the divider is switched at both ends, so it draws current only during preset.
* between presets the pass switch is an nmos with divmid pulled to vdd, so its gate sits
* at least 0.45 v below its source at c1top and it leaks almost nothing at 125 c.
xpresetn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xpresetp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xtopsw divtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ about 2 % of the upper leg
xrtop divtop divmid vss sky130_fd_pr__res_high_po w=1.41 l=12.57 $ upper leg, sets 0.486 vdd with the lower
xrbottom divmid divbottom vss sky130_fd_pr__res_high_po w=1.41 l=11.93 $ lower leg, about 1.55 kohm thevenin with the upper, for the 51 pf c1
xbottomsw divbottom preset vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ about 1 % of the lower leg
xpass divmid preset c1top vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 190 ohm at 0.83 v and 1.71 v
xpark divmid preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks divmid at vdd, carries only leakage

.ends lpf
