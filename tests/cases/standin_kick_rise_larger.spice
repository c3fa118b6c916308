* stand-in for the kickback bench: 30 fF from clk to each input, and 40 fF from a node that
* falls 2 ns after the clock rises and rises with the clock's fall, so a held 1 pF node
* moves up by 30 fF over 1070 fF times the clock step and then down to 10 fF over 1070 fF
* times the step below where it started
.subckt @TOP@ clk inp inn outp outn vdd vss
tdelay clk vss late vss z0=50 td=2n
rmatch late vss 50
bfall fall vss v = v(vdd)-min(v(clk), v(late))
ccouple_p clk inp 30f
ccouple_n clk inn 30f
cfall_p fall inp 40f
cfall_n fall inn 40f
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
