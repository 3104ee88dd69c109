.subckt pfd ref fb up upb dn dnb vdd vss

* ref input buffer
xm1 ref_in ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the driving gate
xm2 ref_in ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos for equal edges
xm3 ref_ck ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two clocked nand3 gates
xm4 ref_ck ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for equal edges

* ref flip-flop
xm5 ref_a ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm6 ref_a ref_setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm7 ref_a ref_b ref_g1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm8 ref_g1 ref_setb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm9 ref_setb ref_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm10 ref_setb ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm11 ref_setb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm12 ref_setb ref_ck ref_g2a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock on top for a fast set
xm13 ref_g2a ref_a ref_g2b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm14 ref_g2b rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm15 ref_clrb ref_setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm16 ref_clrb ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm17 ref_clrb ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm18 ref_clrb ref_ck ref_g3a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm19 ref_g3a ref_setb ref_g3b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm20 ref_g3b ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm21 ref_b ref_clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm22 ref_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm23 ref_b ref_clrb ref_g4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm24 ref_g4 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm25 ref_g5 rst vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ in series with the set device and as wide, so the set edge stays fast
xm26 ref_q ref_setb ref_g5 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wide, so q reaches the rail before the reset clears it at ff, 1.89 V and 125 C
xm27 ref_q ref_qb ref_g5 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds q, so narrow
xm28 ref_q rst vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ clears q and its wiring one stage after the reset
xm29 ref_q ref_setb ref_g5n vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm30 ref_g5n ref_qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm31 ref_g5c rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so ref_qa on the and device's drain rises after fb_qa on its gate and the and is drain-limited near zero error
xm32 ref_qa ref_setb ref_g5c vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as wide as the set device of q
xm33 ref_qa ref_qb ref_g5c vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds the copy, so narrow
xm34 ref_qa rst vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the copy, light load
xm35 ref_qa ref_setb ref_g5cn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two-stack pull-down
xm36 ref_g5cn ref_qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two-stack pull-down
xm37 ref_qb ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm38 ref_qb ref_clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm39 ref_qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm40 ref_qb ref_q ref_g6a vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide stack drops qb soon after q rises
xm41 ref_g6a ref_clrb ref_g6b vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide stack drops qb soon after q rises
xm42 ref_g6b rstb vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide stack drops qb soon after q rises

* ref complementary outputs
xm43 ref_qi ref_q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ isolates q from the output splitter and drives its wiring
xm44 ref_qi ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos for equal edges
xm45 ref_true ref_qi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverting branch of the splitter
xm46 ref_true ref_qi vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ strong rise keeps pace with the gate branch
xm47 ref_comp vdd ref_qi vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ always-on gate, scaled with the inverter
xm48 ref_comp vss ref_qi vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ always-on gate, scaled with the inverter
xm49 ref_true ref_comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm50 ref_true ref_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm51 ref_comp ref_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm52 ref_comp ref_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm53 up ref_comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the drawn wire to the pump switch gates, with edges short enough for a flat top at ff and 125 C
xm54 up ref_comp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nmos for equal edges
xm55 upb ref_true vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the true output
xm56 upb ref_true vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the true output

* fb input buffer
xm57 fb_in fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the driving gate
xm58 fb_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos for equal edges
xm59 fb_ck fb_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half again ref's clock driver, which lines DN's rise up with UP's on the drawn cell
xm60 fb_ck fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nmos for equal edges

* fb flip-flop
xm61 fb_a fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm62 fb_a fb_setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm63 fb_a fb_b fb_g1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm64 fb_g1 fb_setb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm65 fb_setb fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm66 fb_setb fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm67 fb_setb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm68 fb_setb fb_ck fb_g2a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock on top for a fast set
xm69 fb_g2a fb_a fb_g2b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm70 fb_g2b rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm71 fb_clrb fb_setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm72 fb_clrb fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm73 fb_clrb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm74 fb_clrb fb_ck fb_g3a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm75 fb_g3a fb_setb fb_g3b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm76 fb_g3b fb_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-stack pull-down
xm77 fb_b fb_clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm78 fb_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm79 fb_b fb_clrb fb_g4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm80 fb_g4 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm81 fb_g5 rst vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ in series with the set device and as wide, so the set edge stays fast
xm82 fb_q fb_setb fb_g5 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wide, so q reaches the rail before the reset clears it at ff, 1.89 V and 125 C
xm83 fb_q fb_qb fb_g5 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds q, so narrow
xm84 fb_q rst vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ clears q and its wiring one stage after the reset
xm85 fb_q fb_setb fb_g5n vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm86 fb_g5n fb_qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack pull-down
xm87 fb_g5c rst vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with the set device and as wide, so the set edge stays fast
xm88 fb_qa fb_setb fb_g5c vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as wide as the set device of q
xm89 fb_qa fb_qb fb_g5c vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds the copy, so narrow
xm90 fb_qa rst vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the copy, light load
xm91 fb_qa fb_setb fb_g5cn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two-stack pull-down
xm92 fb_g5cn fb_qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ two-stack pull-down
xm93 fb_qb fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm94 fb_qb fb_clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm95 fb_qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stacked nmos
xm96 fb_qb fb_q fb_g6a vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide stack drops qb soon after q rises
xm97 fb_g6a fb_clrb fb_g6b vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide stack drops qb soon after q rises
xm98 fb_g6b rstb vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide stack drops qb soon after q rises

* fb complementary outputs
xm99 fb_qi fb_q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ isolates q from the output splitter and drives its wiring
xm100 fb_qi fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos for equal edges
xm101 fb_true fb_qi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverting branch of the splitter
xm102 fb_true fb_qi vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ strong rise keeps pace with the gate branch
xm103 fb_comp vdd fb_qi vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ always-on gate, scaled with the inverter
xm104 fb_comp vss fb_qi vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ always-on gate, scaled with the inverter
xm105 fb_true fb_comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm106 fb_true fb_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm107 fb_comp fb_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm108 fb_comp fb_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair pulls the branches together
xm109 dn fb_comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the drawn wire to the pump switch gates, with edges short enough for a flat top at ff and 125 C
xm110 dn fb_comp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nmos for equal edges
xm111 dnb fb_true vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the true output
xm112 dnb fb_true vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the true output

* pass-transistor and
xm113 ref_qa fb_qa both vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold and width give a fast, high and output
xm114 both fb_qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the node low while dn is low

* mirrored dummy and, so both flip-flops see the same load
xm115 fb_qa ref_qa dummy vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the passing device
xm116 dummy ref_qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the pull-down
xm117 dummy_out dummy vss vss sky130_fd_pr__nfet_01v8_lvt w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as the reset input
xm118 dummy_out dummy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the reset input

* reset input and drivers
xm119 rst1 both vss vss sky130_fd_pr__nfet_01v8_lvt w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wide low-threshold pull-down sets a low switching point
xm120 rst1 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak long pull-up keeps the switching point well below the and high level
xm121 rst rst1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the reset
xm122 rst rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the reset lines of both flip-flops and their wiring
xm123 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch resets are off the critical path
xm124 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch resets are off the critical path
.ends
