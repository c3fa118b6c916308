* comparator_small, written in the form of a Magic extraction
.subckt comparator_small clk inp outp vdd vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X1 outp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.35
Cw0 clk inp 2.3042e-16
Cw1 outp vss 1e-15
.ends comparator_small
