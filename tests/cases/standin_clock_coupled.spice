* stand-in for the kickback bench: 10 fF from clk to each input, so a held 1 pF node
* moves by 10 fF over 1010 fF times the clock step
.subckt @TOP@ clk inp inn outp outn vdd vss
ccouple_p clk inp 10f
ccouple_n clk inn 10f
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
