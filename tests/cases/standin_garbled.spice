* stand-in with a garbled line: a coupling capacitor without a value
.subckt @TOP@ clk inp inn outp outn vdd vss
ccouple_p clk inp
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
