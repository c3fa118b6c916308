* stand-in for the kickback bench: 10 fF from clk to inp and 20 fF from clk to inn, so a
* held 1 pF node on inp moves half as far as one on inn
.subckt @TOP@ clk inp inn outp outn vdd vss
ccouple_p clk inp 10f
ccouple_n clk inn 20f
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
