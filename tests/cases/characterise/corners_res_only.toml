[[corner]]
name = "ss_1v0_m40_rc_high"
process = "ss"
vdd = 1.0
temp = -40
res = "high"
