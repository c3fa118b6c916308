* stand-in for the delay bench: decides 1.0 ns after the clock, and 2.5 ns after the clock
* for the first decision after the clock was stopped low for more than 1 us
.subckt @TOP@ clk inp inn outp outn vdd vss
tfast clk vss fast vss z0=50 td=1.0n
rfast fast vss 50
tslow clk vss slow vss z0=50 td=2.5n
rslow slow vss 50
* idle rises while the clock is low and is reset while it is high, slowly enough
* to hold the choice through the evaluation phase
ridle vdd idle 1meg
sreset idle vss clk vss switch_model
cidle idle vss 1p
.model switch_model sw vt=0.6 vh=0 ron=10k roff=1e12
blate late vss v = v(idle) > 0.5*v(vdd) ? v(slow) : v(fast)
boutn outn vss v = v(inp) > v(inn) ? v(vdd)-v(late) : v(vdd)
boutp outp vss v = v(inp) < v(inn) ? v(vdd)-v(late) : v(vdd)
.ends
