* stand-in for the offset bench: trips at -2 mV while the input rises and at +2 mV while it falls
.subckt @TOP@ clk inp inn outp outn vdd vss
* input difference, held from the clock rise
bdifference difference vss v = v(inp)-v(inn)
shold difference held vss clk switch_model_low
chold held vss 1p
.model switch_model_low sw vt=-0.4 vh=0 ron=100 roff=1e12

* the direction of the input, from a copy delayed by 5 ns, so that the first cycle after
* the turn of the ramp already sees it falling
bcopy copy vss v = v(difference)
tdelay copy vss lagging vss z0=50 td=5n
rmatch lagging vss 50

braw raw vss v = v(held) > (v(difference) > v(lagging) ? -2m : 2m) ? 1 : 0
boutn outn vss v = v(vdd)-v(raw)*v(clk)
boutp outp vss v = v(vdd)-(1-v(raw))*v(clk)
.ends
