* operating point of the hand-sized conventional latch at tt, 1.2 V, 27 C

.lib LIBRARY tt
.temp 27
.param vdd=1.2
.param vcross=0.85
.include NETLIST

* evaluation phase, both outputs held where the p side starts to conduct
vsupply vdd 0 {vdd}
vclk clk 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
voutn outn 0 dc {vcross} ac 1
voutp outp 0 dc {vcross}
xdut clk inp inn outp outn vdd 0 comparator_conventional

.control
set num_threads=1
op
* the schematic has one instance a finger, two for Mtail and four for M1
let itail = @m.xdut.xmtail_1.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdut.xmtail_2.msky130_fd_pr__nfet_01v8_lvt[id]
let gm1 = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm]+@m.xdut.xm1_2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm1 = gm1+@m.xdut.xm1_3.msky130_fd_pr__nfet_01v8_lvt[gm]+@m.xdut.xm1_4.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
let m5_ratio = @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[w]/@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[l]
print itail gm1 gm3 gm5 m5_ratio v(xdut.x) v(xdut.tail)

* a shell variable keeps the value across plots
let threshold_current = 100n*m5_ratio
set threshold_current = "$&threshold_current"

* output node capacitance from the AC current into outn
ac lin 1 1meg 1meg
let cout = -imag(i(voutn))/(2*pi*1meg)
print cout

* |Vthp| of M5 where its current is 100 nA times W/L, with outn at half the supply
alter voutn dc = 0.6
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id] v(outp) v(vdd)
dc voutp 0.9 0.3 -0.002
let m5_current = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id])
meas dc gate_at_target when m5_current=$threshold_current cross=1
let vthp = v(vdd)[0]-gate_at_target
print vthp
.endc

.end
