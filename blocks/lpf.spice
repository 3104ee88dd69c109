.subckt lpf vctrl preset level vdd vss

* zero resistor and integrating capacitor
xr1 vctrl c1top vss sky130_fd_pr__res_high_po w=1.41 l=39.28 $ r1, 9.31 kohm, 278 ohm plus 230 ohm per um of length at typical
* c1 is 24 units of 34.3 x 34.3 um at 2.37 pf each, 57.0 pf in all, the zero at 0.30 mhz with r1
xc1u1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u2 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u3 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u4 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u5 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u6 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u7 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u8 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u9 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u10 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u11 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u12 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u13 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u14 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u15 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u16 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u17 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u18 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u19 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u20 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u21 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u22 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u23 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss
xc1u24 c1top vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ c1 unit, bottom plate on vss

* ripple capacitor
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 $ c2, 2.24 pf, the vctrl wire and the pump's and ring's loads make up c1/24

* preset
* the divider is switched at both ends, so it draws current only during preset.
* between presets both taps are pulled to vdd through the parked divider, so each pass
* nmos has its gate at vss and its drain at vdd, and leaks almost nothing at 125 c.
xpresetn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xpresetp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xtopsw divtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ about 2 % of the upper leg
xrtop divtop divmid vss sky130_fd_pr__res_high_po w=1.41 l=12.57 $ upper leg, sets 0.486 vdd with the two lower
xrmid divmid divlow vss sky130_fd_pr__res_high_po w=1.41 l=3.89 $ middle leg, 0.486 vdd less 0.30 vdd
xrbottom divlow divbottom vss sky130_fd_pr__res_high_po w=1.41 l=6.83 $ lower leg, sets 0.30 vdd, about 1.3 kohm thevenin there
xbottomsw divbottom preset vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ about 1 % of the lower legs
xpass divmid selmid c1top vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 190 ohm at 0.83 v and 1.71 v
xpasslow divlow sellow c1top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of xpass, twice its overdrive at the lower tap
xpark divmid preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks both taps at vdd, carries only leakage

* level select
* selmid is preset and not level, sellow is preset and level, each a nor of the inverted inputs
xleveln levelb level vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum static inverter
xlevelp levelb level vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static inverter
xmidn1 selmid presetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
xmidn2 selmid level vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
xmidp1 midx presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter width
xmidp2 selmid level midx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter width
xlown1 sellow presetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
xlown2 sellow levelb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
xlowp1 lowx presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter width
xlowp2 sellow levelb lowx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter width

.ends lpf
