* run at tt
.include cells.spice
xdut clk inp inn outp outn vdd vss comparator_conventional
.end
