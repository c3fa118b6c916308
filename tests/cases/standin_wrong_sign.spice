* stand-in for the delay bench: decides 0.5 ns after the clock with the wrong sign
.subckt @TOP@ clk inp inn outp outn vdd vss
tdelay clk vss late vss z0=50 td=0.5n
rmatch late vss 50
boutn outn vss v = v(inp) < v(inn) ? v(vdd)-v(late) : v(vdd)
boutp outp vss v = v(inp) > v(inn) ? v(vdd)-v(late) : v(vdd)
.ends
