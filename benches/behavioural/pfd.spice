.subckt pfd ref fb up upb dn dnb vdd vss
ain [ref fb] [dref dfb] sense
aset one highlevel
aup one dref null reset dup dupb flop
adn one dfb null reset ddn ddnb flop
aand [dup ddn] reset delayand
aout [dup dupb ddn ddnb] [up upb dn dnb] drive
.model sense adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model highlevel d_pullup(load=1f)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model delayand d_and(rise_delay=200p fall_delay=50p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends pfd
