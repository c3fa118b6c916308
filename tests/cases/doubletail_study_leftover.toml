# a study configuration whose command bench names the conventional cell instead of $top
include = "signoff/comparator.limits.toml"

[vars]
top = "comparator_conventional"

[library]
cells = ["$top"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "delay"
deck = "benches/delay.sp"

[[bench]]
name = "noise"
command = "tclsh benches/noise.tcl comparator_conventional"
cell = "$top"
