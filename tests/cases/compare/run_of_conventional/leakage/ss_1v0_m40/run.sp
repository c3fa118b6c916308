* run at ss_1v0_m40
.include cells.spice
xdut clk inp inn outp outn vdd vss comparator_conventional
.end
