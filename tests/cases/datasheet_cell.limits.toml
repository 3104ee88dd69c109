kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "pfdcp_gain_error"
figure = "pfdcp.gain_error_pct"
max = 25
unit = "%"
corners = ["ss"]
at = {temp = -40}
reason = "the transfer is stated at ss and -40 C"
about = "transfer gain error on the extracted cell"

[[spec]]
name = "pfdcp_gain_error_corners"
figure = "pfdcp.gain_error_pct"
max = 25
unit = "%"
stretch = true
about = "the same transfer at each corner"
