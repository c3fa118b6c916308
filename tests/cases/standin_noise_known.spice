* stand-in for the noise bench: 0.5 mV rms of input noise, a new value every cycle, no offset
.subckt @TOP@ clk inp inn outp outn vdd vss
vnoise noise vss dc 0 trrandom(2 10n 0 0.5m 0)
bdifference difference vss v = v(inp)-v(inn)+v(noise)
boutn outn vss v = v(clk) > v(vdd)/2 && v(difference) > 0 ? 0 : v(vdd)
boutp outp vss v = v(clk) > v(vdd)/2 && v(difference) <= 0 ? 0 : v(vdd)
.ends
