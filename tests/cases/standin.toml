kind = "analog"
kit = "sky130"
name = "standin-$standin"

[vars]
standin = "known_delay"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1v0_m40"
process = "ss"
vdd = 1.0
temp = -40

[[corner]]
name = "ff_1v4_125"
process = "ff"
vdd = 1.4
temp = 125

[library]
cells = ["comparator_doubletail"]
layout = ""
schematic = "tests/cases/standin_$standin.spice"

[[bench]]
name = "delay"
deck = "benches/delay.sp"
may_fail = ["delay_steady_positive", "delay_steady_negative", "delay_idle_positive", "delay_idle_negative"]

[[bench]]
name = "energy"
deck = "benches/energy.sp"

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"

[[bench]]
name = "kickback"
deck = "benches/kickback.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "noise"
command = "tclsh benches/noise.tcl comparator_doubletail"
cell = "comparator_doubletail"
