include = "signoff/small.limits.toml"

[vars]
top = "core"

[library]
cells = ["amp", "bias"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name = "probe"
deck = "benches/probe.sp"

[[bench]]
name = "meter"
command = "python3 benches/meter.py"
cell = "bias"
