.subckt divm in nsel0 nsel1 rst fb vdd vss
ain [in nsel0 nsel1] [din d0 d1] sense
asix din f6 bysix
aseven din f7 byseven
aeight din f8 byeight
ainv0 d0 n0 inverter
ainv1 d1 n1 inverter
apick6 [f6 n0 n1] p6 and3
apick7 [f7 d0 n1] p7 and3
apick8 [f8 n0 d1] p8 and3
aany [p6 p7 p8] dfb or3
aout [dfb] [fb] drive
.model sense adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bysix d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=30p fall_delay=30p)
.model byseven d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay=30p fall_delay=30p)
.model byeight d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and3 d_and(rise_delay=1p fall_delay=1p)
.model or3 d_or(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divm
