include = "signoff/demo.limits.toml"

[library]
cells = ["demo_slice", "demo_top"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "demo_slice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
post = "python3 -m demo.post"

[[bench]]
name = "search"
command = "python3 -m demo.search"
cell = ["demo_slice", "demo_top"]

[[bench]]
name = "offset"
command = "python3 -m demo.offset"
cell = ["demo_slice"]
