* stand-in for the offset bench: holds its previous decision, trips at +6 mV after a decision below and at -2 mV after one above
.subckt @TOP@ clk inp inn outp outn vdd vss
* input difference, held from the clock rise
bdifference difference vss v = v(inp)-v(inn)
shold difference held vss clk switch_model_low
chold held vss 1p

* the threshold follows the decision of the previous cycle
braw raw vss v = v(held) > (v(previous) > 0.5 ? -2m : 6m) ? 1 : 0
slatch raw latched clk vss switch_model_high
clatched latched vss 1p
sprevious latched previous vss clk switch_model_low
cprevious previous vss 1p

* the tracking switches close below 0.4 V and the latching one above 0.8 V, so
* neither held value changes while the other is taken
.model switch_model_low sw vt=-0.4 vh=0 ron=100 roff=1e12
.model switch_model_high sw vt=0.8 vh=0 ron=100 roff=1e12

boutn outn vss v = v(vdd)-v(raw)*v(clk)
boutp outp vss v = v(vdd)-(1-v(raw))*v(clk)
.ends
