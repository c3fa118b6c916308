* comparator_small with a capacitor written with a unit suffix
.subckt comparator_small clk inp outp vdd vss
Cw0 clk inp 0.23f
.ends comparator_small
