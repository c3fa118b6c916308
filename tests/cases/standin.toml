kind = "analog"
kit = "sky130"
name = "standin-$standin"

[vars]
standin = "known_delay"
# the tests give top as [vars] top of signoff/comparator.toml
top = "comparator_top"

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
cells = ["$top"]
layout = ""
schematic = "build/tests/standins/standin_$standin.spice"

[[bench]]
name = "delay"
deck = "build/benches/delay.sp"
may_fail = ["delay_steady_positive", "delay_steady_negative", "delay_idle_positive", "delay_idle_negative"]

[[bench]]
name = "energy"
deck = "build/benches/energy.sp"

[[bench]]
name = "leakage"
deck = "build/benches/leakage.sp"

[[bench]]
name = "kickback"
deck = "build/benches/kickback.sp"

[[bench]]
name = "offset"
deck = "build/benches/offset.sp"

[[bench]]
name = "noise"
command = "tclsh benches/noise.tcl $top"
cell = "$top"
