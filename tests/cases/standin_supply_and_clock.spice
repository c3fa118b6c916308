* stand-in for the energy bench: 100 fF charged from vdd once a cycle as in the charged
* capacitor stand-in, and a clock input of 50 fF to vss with 120 kohm to vss, which takes
* vdd times 5 ns over 120 kohm from the clock source while the clock is high
.subckt @TOP@ clk inp inn outp outn vdd vss
scharge vdd top vss clk switch_model_low
sempty top vss clk vss switch_model_high
cstore top vss 100f
.model switch_model_low sw vt=-0.6 vh=0 ron=1k roff=1e12
.model switch_model_high sw vt=0.6 vh=0 ron=1k roff=1e12
cclock clk vss 50f
rclock clk vss 120k
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
