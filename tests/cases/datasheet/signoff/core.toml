[library]
cells = ["core"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
parasitics = "c"

[[corner]]
name = "typ"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.375
temp = 85

[[bench]]
name = "core"
deck = "benches/core.sp"
post = "python3 scripts/core_gain.py"

[[spec]]
name = "core_gain"
figure = "core.gain"
min = 0.45
max = 1.5
about = "held-value gain of the extracted core alone"
