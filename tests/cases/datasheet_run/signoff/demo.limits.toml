kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0

[[spec]]
name = "codes"
figure = "ramp.codes"
min = 16
unit = "codes"
about = "distinct codes on a ramp"

[[spec]]
name = "power"
figure = "ramp.power_mw"
max = 3.6
corners = ["tt"]
reason = "typical alone"
unit = "mW"
about = "supply power"

[[spec]]
name = "error"
figure = "search.error_mv"
max = 6
unit = "mV"
about = "worst threshold error"

[[spec]]
name = "margin"
figure = "search.margin_mv"
min = 1
unit = "mV"
about = "least margin"

[[spec]]
name = "spread"
figure = "offset.threshold_mv"
samples = 4
statistic = "sigma"
max = 8
cell = "demo_slice"
unit = "mV"
about = "offset sigma"

[[spec]]
name = "fit"
figure = "search.model_error_mv"
max = 2
unit = "mV"
about = "model against transistors"

[[spec]]
name = "logic"
figure = "encoder.failures"
max = 0
corners = ["tt"]
reason = "runs once"
unit = "failures"
about = "encoder bench"
