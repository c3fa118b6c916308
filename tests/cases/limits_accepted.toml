# every form of the subset, with no fault
kind = "analog"   # trailing comment
kit = "sky130"

	[[ corner ]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name="ff_1v4_125"
process="ff"
vdd=+1.4
temp=1.25e2

[[spec]]
name = "energy_1v2"
figure = "energy.energy_fj"
max = 300
unit = "fJ"
stretch = false
samples = 1
statistic = "mean"
at = {vdd = 1.2, temp = 27}
corners = [ "ff_1v4_125", "tt", ]
reason = "quote \" and backslash \\ kept"

[[spec]]
name = "offset_systematic"
figure = "offset.offset_mv"
min = -4.0
max = -4.0
stretch = true
