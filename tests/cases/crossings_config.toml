include = "tests/cases/crossings_spec.limits.toml"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "alpha_width_max"
figure = "alpha.width_ps"
max = 400
unit = "ps"

[[spec]]
name = "alpha_match"
figure = "alpha.match_ps"
min = -20
max = 20
unit = "ps"

[[spec]]
name = "alpha_width_stretch"
figure = "alpha.width_ps"
max = 300
unit = "ps"
stretch = true
