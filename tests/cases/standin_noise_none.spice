* stand-in for the noise bench: an ideal comparator without noise or offset
.subckt @TOP@ clk inp inn outp outn vdd vss
bdifference difference vss v = v(inp)-v(inn)
boutn outn vss v = v(clk) > v(vdd)/2 && v(difference) > 0 ? 0 : v(vdd)
boutp outp vss v = v(clk) > v(vdd)/2 && v(difference) <= 0 ? 0 : v(vdd)
.ends
