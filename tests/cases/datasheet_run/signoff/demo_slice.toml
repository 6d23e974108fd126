kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["demo_slice"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.sp"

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

[[bench]]
name = "slice"
command = "python3 -m demo.slice"
cell = "demo_slice"

[[spec]]
name = "slice_time"
figure = "slice.time_ns"
max = 1.0
cell = "demo_slice"
unit = "ns"
about = "decision time of the slice alone"
