* stand-in for the delay bench: both outputs fall together and no decision is made
.subckt @TOP@ clk inp inn outp outn vdd vss
tdelay clk vss late vss z0=50 td=0.2n
rmatch late vss 50
boutn outn vss v = v(vdd)-v(late)
boutp outp vss v = v(vdd)-v(late)
.ends
