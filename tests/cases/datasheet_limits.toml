# Synthetic limits for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70

[[spec]]
name = "loss"
about = "Receive loss"
figure = "rf.loss_db"
max = 1.5
unit = "dB"
at = {vneg = [0.0, -1.0]}

[[spec]]
name = "iso"
about = "Isolation"
figure = "rf.iso_db"
min = 20
unit = "dB"

[[spec]]
name = "rail"
about = "Rail, mismatch"
figure = "rf.rail_v"
min = -1.2
max = -0.8
unit = "V"
samples = 3

[[spec]]
name = "agreement"
about = "Model against transistors"
figure = "model.error_db"
max = 0.3
unit = "dB"

[[spec]]
name = "logic_bench"
about = "Logic bench, failed checks"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "an RTL bench has no corner"

[[spec]]
name = "route"
about = "Routing violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the routed database has no corner"
