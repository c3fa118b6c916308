* operating point of the hand-sized conventional latch at tt, 1.2 V, 27 C
.lib LIBRARY tt
.temp 27
.param vdd=1.2
.include NETLIST

* input pair and tail, mid-integration: x and y held at half the supply
vsupply_pair xy 0 {vdd/2}
vgate_pair gate 0 {vdd/2}
vclock_pair clock 0 {vdd}
xtail tail clock 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.35 nf=2
xm1 xy gate tail 0 sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 nf=4
xm2 xy gate tail 0 sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 nf=4

* latch devices at the crossing point, outputs at vdd - |Vthp| and x at the tail voltage
vcross cross 0 0.8
vfoot foot 0 0.05
vsupply_latch supply 0 {vdd}
xm3 cross cross foot 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 nf=1
xm5 cross cross supply supply sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1

* p threshold by constant current, 100 nA times W/L, at |Vds| = vdd/2
vsource_p psource 0 {vdd}
vgate_p pgate 0 0.6
vdrain_p pdrain 0 {vdd/2}
xthreshold pdrain pgate psource psource sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1

* output node capacitance by AC, evaluation phase, outputs held at 0.8 V
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
voutn outn 0 dc 0.8 ac 1
voutp outp 0 dc 0.8
xdut clk inp inn outp outn vdd 0 comparator_conventional

.control
set num_threads=1
op
let itail = -i(vsupply_pair)
print itail
print v(tail)
print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
dc vgate_p 0.9 0.4 -0.002
let target = 100n*1.5/0.5
meas dc vgate_at_target find v(pgate) when i(vdrain_p)=$&target cross=1
let vthp = 1.2 - vgate_at_target
print vthp
ac lin 1 1meg 1meg
let coutn = -imag(i(voutn))/(2*pi*1meg)
print coutn
.endc
.end
