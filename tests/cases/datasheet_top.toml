include = "tests/cases/datasheet_top.limits.toml"

[[bench]]
name = "model"
command = "python3 -m benches.model"

[[bench]]
name = "loop"
command = "python3 -m benches.loop"

[[bench]]
name = "pfdcp"
command = "python3 -m benches.pfdcp"

[[bench]]
name = "vco"
command = "python3 -m benches.vco --part bands"

[[bench]]
name = "div"
command = "python3 -m benches.div"

[[bench]]
name = "iref"
command = "python3 -m benches.iref"

[[spec]]
name = "vco_gain_low"
figure = "vco.kvco_f_min"
min = 0.32
unit = "1/V"
about = "smallest Kvco/f"

[[bench]]
name = "gate"
command = "python3 -m benches.gate"

[[bench]]
name = "flow"
command = "python3 -m benches.flow"
no_corners = "the flow sets its own slow and fast timing corners"
