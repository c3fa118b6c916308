* comparator_small without wire capacitors
.subckt comparator_small clk inp outp vdd vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
.ends comparator_small
