# a stretch flag given as a string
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
unit = "ns"
stretch = "yes"

[[spec]]
name = "offset_systematic"
figure = "offset.offset_mv"
min = -4.0
max = 4.0
unit = "mV"
corners = ["tt", "ss_1v0_m40"]
