# Synthetic configuration for the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["sw", "esd", "drv", "lvl"]
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "sw"
layout = "build/layout/sw.mag"

[[cell]]
name = "esd"
netlist = "build/esd/esd.spice"

[[bench]]
name = "rf"
deck = "tests/cases/datasheet_deck.sp"

[[bench]]
name = "model"
command = "python3 tools/model.py"
cell = ["sw", "drv"]

[[bench]]
name = "logic"
command = "python3 tools/logic.py"
no_corners = "an RTL bench has no corner"

[[spec]]
name = "excess"
about = "Excess over a rating, own row"
figure = "rf.excess_v"
max = 0
unit = "V"
