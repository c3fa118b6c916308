# search test case: two corners and the five binding rows of the comparator
kind = "analog"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.0
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.4
temp = 125

[[spec]]
name = "delay_1mv"
figure = "delay.delay_ns"
max = 1.5

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 4
samples = 40
statistic = "sigma"
corners = ["slow"]

[[spec]]
name = "noise_rms"
figure = "noise.noise_mv"
max = 1

[[spec]]
name = "energy_1v2"
figure = "energy.energy_fj"
max = 300
at = {vdd = 1.2}

[[spec]]
name = "idd_stopped"
figure = "leakage.idd_ua"
max = 1
