* run at ss_1v0_125
.include cells.spice
xdut clk inp inn outp outn vdd vss comparator_conventional
.end
