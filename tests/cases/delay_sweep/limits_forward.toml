# delay sweep test case: two corners of the comparator, typical first
kind = "analog"
kit = "sky130"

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

[[spec]]
name = "delay_1mv"
figure = "delay.delay_ns"
max = 1.5
