* comparator energy per decision from the supply and from the clock input, alternating decisions at 1 mV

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
xdut clk inp inn outp outn vdd vss @TOP@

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
meas tran charge_supply integ i(vsupply) from=$&start to=$&stop

* The clock input's charge is taken net from the start of each rising edge to
* the start of the falling edge. The charge comes back on the falling edge and
* the driver dumps it to ground, so a whole-cycle integral is near zero. Taking
* only the positive part of the current instead counts the step-to-step
* ringing of the trapezoidal rule, about 20% of the figure at 10 ps steps.
let clock_out = -i(vclock)
let charge_clock = 0
foreach rise 25n 35n 45n 55n
  let from = $rise
  let to = $rise+5n
  meas tran charge_cycle integ clock_out from=$&from to=$&to
  let charge_clock = charge_clock+charge_cycle
end

let energy_supply_fj = -charge_supply*supply/4*1e15
let energy_clock_fj = charge_clock*supply/4*1e15
let energy_fj = energy_supply_fj+energy_clock_fj
print energy_fj
print energy_supply_fj
print energy_clock_fj
.endc

.end
