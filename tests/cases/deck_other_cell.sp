* hand-written deck test case: one device under test named as the top's placeholder, the other as another cell
.param vin=1m
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vplus inhigh 0 {vdd/2+vin/2}
vminus inlow 0 {vdd/2-vin/2}
xpositive clk inhigh inlow outp_positive outn_positive vdd vss @TOP@
xnegative clk inlow inhigh outp_negative outn_negative vdd vss comparator_doubletail
.end
