.subckt div2 in rst out vdd vss
ain [in] [din] sense
adiv din dout halve
aout [dout] [out] drive
.model sense adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model halve d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=30p fall_delay=30p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends div2
