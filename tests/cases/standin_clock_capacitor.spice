* stand-in for the energy bench: 50 fF from clk to vss and nothing drawn from vdd, so each
* rising clock edge takes 50 fF times vdd from the clock source
.subckt @TOP@ clk inp inn outp outn vdd vss
cclock clk vss 50f
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
