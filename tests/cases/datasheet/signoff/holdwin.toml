include = "signoff/holdwin.limits.toml"

[library]
cells = ["clkbuf", "delay", "bias", "core"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"
parasitics = "c"

[[bench]]
name = "channel"
deck = "benches/channel.sp"
post = "python3 scripts/channel.py --view extracted_core"

[[bench]]
name = "bandwidth"
deck = "benches/bandwidth.sp"
post = "python3 scripts/bandwidth.py --view extracted_core"

[[bench]]
name = "sfdr"
deck = "benches/sfdr.sp"
post = "python3 scripts/sfdr.py --view extracted_core --freq 1.9375e9 --fs 4e9 --count 64 --skip 2"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 scripts/noise.py --view extracted_core"

[[bench]]
name = "hold"
deck = "benches/hold.sp"
post = "python3 scripts/hold.py --view extracted_core --skip 1"

[[bench]]
name = "window"
deck = "benches/window.sp"
post = "python3 scripts/window.py --view extracted_core"

[[bench]]
name = "power"
deck = "benches/power.sp"
post = "python3 scripts/power.py --view extracted_core"

[[bench]]
name = "offset_drawn"
command = "python3 scripts/offset_drawn.py"

[[bench]]
name = "model"
command = "python3 scripts/model_bench.py"

[[spec]]
name = "gap"
figure = "channel.gap_ps"
min = 3
max = 7
unit = "ps"
about = "reset released to quad B off"

[[spec]]
name = "offset_drawn"
figure = "offset_drawn.offset_mv"
max = 5
unit = "mV"
samples = 3
statistic = "sigma"
about = "input-referred offset before trim, one mismatch draw for each drawn bipolar device"
