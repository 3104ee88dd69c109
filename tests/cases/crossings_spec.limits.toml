[[corner]]
name = "cold"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "alpha_gain_low"
figure = "alpha.gain_v"
min = 0.32
unit = "1/V"

[[spec]]
name = "beta_ratio"
figure = "beta.ratio"
min = 12
max = 12
at = {temp = -40}
