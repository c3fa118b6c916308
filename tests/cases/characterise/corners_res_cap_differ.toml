[[corner]]
name = "ss_1v0_m40_rc_split"
process = "ss"
vdd = 1.0
temp = -40
res = "high"
cap = "low"
