* stand-in for the leakage bench: 1.2 Mohm from vdd to vss at any clock level, and
* 2.4 Mohm more in parallel while the clock is high, so 1.0 uA and 1.5 uA at 1.2 V
.subckt @TOP@ clk inp inn outp outn vdd vss
ralways vdd vss 1.2meg
rclocked vdd switched 2.4meg
sclocked switched vss clk vss switch_model
.model switch_model sw vt=0.5 vh=0 ron=1 roff=1e15
rholdp outp vdd 1meg
rholdn outn vdd 1meg
.ends
