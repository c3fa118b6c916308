* run at ss_1v0_125
.include cells.spice
xpositive clk inhigh inlow outp_positive outn_positive vdd vss comparator_conventional
xnegative clk inlow inhigh outp_negative outn_negative vdd vss comparator_conventional
.end
