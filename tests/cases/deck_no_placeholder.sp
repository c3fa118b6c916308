* hand-written deck test case: the device under test named outright, without the placeholder
.param vin=1m
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vplus inp 0 {vdd/2+vin/2}
vminus inn 0 {vdd/2-vin/2}
xdut clk inp inn outp outn vdd vss comparator_conventional
.end
