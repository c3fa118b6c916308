[[corner]]
name = "ss_1v0_m40_rc_mid"
process = "ss"
vdd = 1.0
temp = -40
res = "typical"
cap = "typical"
