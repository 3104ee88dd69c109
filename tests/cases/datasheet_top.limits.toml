kind = "models"
kit = "sky130"

[models]
no_liberty = "rows are judged on transistor benches and the model"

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
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"
about = "smallest phase margin"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_rms_ps"
max = 10
unit = "ps"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 10
unit = "mW"
corners = ["tt"]
reason = "power is given at the typical corner only"
about = "supply power of the locked loop"

[[spec]]
name = "pfdcp_gain_error"
figure = "pfdcp.gain_error_pct"
max = 25
unit = "%"
corners = ["ss"]
at = {temp = -40}
reason = "the transfer is stated at ss and -40 C"
about = "transfer gain error"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow script sets its own slow and fast timing corners"
about = "detailed-route violations of the logic in the stock OpenROAD flow"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script sets its own slow and fast timing corners"
about = "worst setup slack at the slow corner with a 5% derate"

[[spec]]
name = "flow_hold_slow"
figure = "flow.hold_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script sets its own slow and fast timing corners"
about = "worst hold slack at the slow corner with a 5% derate"

[[spec]]
name = "flow_setup_fast"
figure = "flow.setup_slack_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script sets its own slow and fast timing corners"
about = "worst setup slack at the fast corner with a 5% derate"

[[spec]]
name = "flow_hold_fast"
figure = "flow.hold_slack_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script sets its own slow and fast timing corners"
about = "worst hold slack at the fast corner with a 5% derate"

[[goal]]
figure = "static_phase_error_ps"
value = "abs(spec.loop_static_phase) + 3 * spec.pump_offset_sigma"
max = 150
