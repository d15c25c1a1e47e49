kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.5
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.5
temp = 27
res = "low"
cap = "low"

[library]
cells = ["sample_tg"]
layout = "build/own_cell/{cell}.gds"
schematic = "build/own_cell/{cell}.spice"

[[bench]]
name = "hold"
deck = "tests/cases/own_cell/sample_tg.sp"

[[spec]]
name = "pedestal"
figure = "hold.pedestal_mv"
max = 2
unit = "mV"

[[spec]]
name = "width"
figure = "sample_tg.width_um"
max = 10
unit = "um"
