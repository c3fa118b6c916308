* stand-in for the delay bench: decides 0.5 ns after the clock when the last decision had
* the same sign and 2.5 ns after it when the last decision had the other sign
.subckt @TOP@ clk inp inn outp outn vdd vss
tfast clk vss fast vss z0=50 td=0.5n
rfast fast vss 50
tslow clk vss slow vss z0=50 td=2.5n
rslow slow vss 50

* the sign of the input, latched while the clock is high and kept through the reset
braw raw vss v = v(inp) > v(inn) ? 1 : 0
slatch raw latched clk vss switch_model_high
clatched latched vss 1p
sprevious latched previous vss clk switch_model_low
cprevious previous vss 1p

* the tracking switch closes below 0.4 V and the latching one above 0.8 V, so
* neither held value changes while the other is taken
.model switch_model_low sw vt=-0.4 vh=0 ron=100 roff=1e12
.model switch_model_high sw vt=0.8 vh=0 ron=100 roff=1e12

blate late vss v = abs(v(raw)-v(previous)) < 0.5 ? v(fast) : v(slow)
boutn outn vss v = v(inp) > v(inn) ? v(vdd)-v(late) : v(vdd)
boutp outp vss v = v(inp) < v(inn) ? v(vdd)-v(late) : v(vdd)
.ends
