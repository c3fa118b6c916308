[[corner]]
name = "ff_1v0_125"
process = "ff"
vdd = 1.0
temp = 125

[[spec]]
name = "delay_1mv"
figure = "delay.delay_ns"
max = 1.5
