.subckt bias pd nbias pbias vdd vss

* nbias gives 10 ua in nfet_01v8 w=4 l=2 and pbias gives 10 ua in pfet_01v8_lvt w=16 l=1 at tt, from 6.5 ua at ss and -40 c to 16 ua at ff and 125 c

* beta multiplier
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference device, 10 ua
xmn2 pbias nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times xmn1, the difference in gate-source voltage drops across rs
xrs source vss vss sky130_fd_pr__res_high_po w=1.41 l=44 $ rs sets 10 ua
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua, low threshold for headroom at 1.71 v
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xmp1
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf against kickback from the amplifier tails
xcp vdd pbias sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same as xcn

* start-up
xms1 kick pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, under 1 ua while running
xms2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick low once the core runs
xms3 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down while nbias is low
xms4 kick pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no start-up pull in power-down

* power-down
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamps nbias to vss
xmoffp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamps pbias to vdd

.ends
