* comparator_doubletail's devices with the connections of its topology, one finger each
.subckt comparator_doubletail clk inp inn outp outn vdd vss
XMtail1 tail1 clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.0 nf=1
XM1 fn inp tail1 vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=8.0 nf=1
XM2 fp inn tail1 vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=8.0 nf=1
XM3 fn clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1.0 nf=1
XM4 fp clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1.0 nf=1
XMtail2 tail2 clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=6.0 nf=1
XM5 latchp latchn tail2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 nf=1
XM6 latchn latchp tail2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 nf=1
XM7 latchp latchn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1
XM8 latchn latchp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1
XM9 latchp fn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.0 nf=1
XM10 latchn fp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.0 nf=1
XMon outn latchp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.0 nf=1
XMpon outn latchp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1.0 nf=1
XMop outp latchn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.0 nf=1
XMpop outp latchn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1.0 nf=1
XMcn1 clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1
XMcp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=4.0 nf=1
XMcn2 clkd clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1
XMcp2 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=2.0 nf=1
.ends
