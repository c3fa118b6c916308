* stand-in for the offset bench: decides above where inp - inn at the clock rise exceeds +49.4 mV, inside the ramp
.subckt @TOP@ clk inp inn outp outn vdd vss
* input difference, held from the clock rise
bdifference difference vss v = v(inp)-v(inn)
shold difference held vss clk switch_model_low
chold held vss 1p
.model switch_model_low sw vt=-0.4 vh=0 ron=100 roff=1e12

braw raw vss v = v(held) > 49.4m ? 1 : 0
boutn outn vss v = v(vdd)-v(raw)*v(clk)
boutp outp vss v = v(vdd)-(1-v(raw))*v(clk)
.ends
