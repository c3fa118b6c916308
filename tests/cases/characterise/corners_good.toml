# two crossing corners, one with the passives high
[[corner]]
name = "ff_1v0_125"
process = "ff"
vdd = 1.0
temp = 125

[[corner]]
name = "ss_1v0_m40_rc_high"
process = "ss"
vdd = 1.0
temp = -40
res = "high"
cap = "high"
