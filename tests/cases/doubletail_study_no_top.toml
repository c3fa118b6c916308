# a study configuration without a top in [vars]
include = "signoff/comparator.limits.toml"

[library]
cells = ["comparator_doubletail"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "delay"
deck = "build/benches/delay.sp"
