* comparator supply energy per decision, alternating decisions at 1 mV

.param vin=1m
.param tedge=50p

* supplies and clock, 100 MHz with the evaluation in the second half
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)

* the input changes sign in every reset phase
vdifference difference 0 pulse({-vin/2} {vin/2} 1n {tedge} {tedge} {10n-tedge} 20n)
einplus inp 0 value={vdd/2+v(difference)}
einminus inn 0 value={vdd/2-v(difference)}

* device under test
xdut clk inp inn outp outn vdd vss comparator_conventional

* loads
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1
tran 10p 80n

* four whole cycles after two cycles of start-up, two decisions of each sign
let supply = v(vdd)[0]
let start = 20n
let stop = 60n
meas tran charge integ i(vsupply) from=$&start to=$&stop
let energy_fj = -charge*supply/4*1e15
print energy_fj

.endc

.end
