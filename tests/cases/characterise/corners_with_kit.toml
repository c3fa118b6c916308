kit = "sky130"

[[corner]]
name = "ff_1v0_125"
process = "ff"
vdd = 1.0
temp = 125
