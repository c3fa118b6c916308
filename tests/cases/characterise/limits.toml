# rows of each kind that the tabulating scripts judge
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

[[spec]]
name = "swing"
figure = "delay.swing_mv"
min = 20
unit = "mV"

[[spec]]
name = "offset_systematic"
figure = "offset.offset_mv"
min = -4.0
max = 4.0
unit = "mV"

[[spec]]
name = "energy_1v2"
figure = "energy.energy_fj"
max = 300
unit = "fJ"
at = {vdd = 1.2}

[[spec]]
name = "delay_1mv_tt"
figure = "delay.delay_ns"
max = 0.8
unit = "ns"
stretch = true
corners = ["tt"]
