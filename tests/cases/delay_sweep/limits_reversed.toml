# delay sweep test case: the corners of limits_forward.toml, slow first
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_1v0_m40"
process = "ss"
vdd = 1.0
temp = -40

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "delay_1mv"
figure = "delay.delay_ns"
max = 1.5
