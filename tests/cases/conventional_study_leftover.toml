# a study configuration whose command bench names the cell of the deck benches instead of $top
include = "signoff/comparator.limits.toml"

[vars]
top = "comparator_doubletail"

[library]
cells = ["$top"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "delay"
deck = "build/benches/delay.sp"

[[bench]]
name = "noise"
command = "tclsh benches/noise.tcl comparator_doubletail"
cell = "$top"
