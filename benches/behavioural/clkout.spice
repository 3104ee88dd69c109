.subckt clkout in clk_en rst clk_out vdd vss
bgate clk_out vss v = v(in,vss)*(v(clk_en,vss) > 0.9)*(v(rst,vss) < 0.9)
.ends clkout
