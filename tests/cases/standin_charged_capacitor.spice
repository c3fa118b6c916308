* stand-in for the energy bench: 100 fF charged from vdd while the clock is low and
* emptied into vss while it is high, so each cycle draws 100 fF times vdd squared
.subckt @TOP@ clk inp inn outp outn vdd vss
* the charging switch senses the clock inverted, so it is closed below half the supply
scharge vdd top vss clk switch_model_low
sempty top vss clk vss switch_model_high
cstore top vss 100f
.model switch_model_low sw vt=-0.6 vh=0 ron=1k roff=1e12
.model switch_model_high sw vt=0.6 vh=0 ron=1k roff=1e12
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
