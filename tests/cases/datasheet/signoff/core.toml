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
name = "held_gain"
deck = "benches/held_gain.sp"
post = "python3 scripts/held_gain.py"

[[spec]]
name = "held_gain"
figure = "held_gain.gain"
min = 0.45
max = 1.5
about = "held-value gain of the extracted core alone"

[[bench]]
name = "wiring"
cell = ["core"]
command = "python3 scripts/wiring.py"
no_corners = "the wiring depends on the layout alone"

[[spec]]
name = "wiring_x_p"
figure = "wiring.x_p_ff"
max = 20
unit = "fF"
about = "wiring capacitance of x_p inside the core"

[[spec]]
name = "wiring_total"
figure = "wiring.total_ff"
max = 350
unit = "fF"
about = "all wiring capacitance of the core"

[[spec]]
name = "area"
figure = "core.area_um2"
max = 25000
unit = "um2"
about = "area of the drawn core"
