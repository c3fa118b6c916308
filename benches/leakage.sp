* comparator supply current with the clock stopped low and with it stopped high

.param vin=10m
.param tstop=5u
.param tedge=50p

* supplies, and a clock that stays low for tstop and then stays high after one decision
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pwl(0 0 {tstop} 0 {tstop+tedge} {vdd})

* inputs
vplus inp 0 {vdd/2+vin/2}
vminus inn 0 {vdd/2-vin/2}

* device under test
xdut clk inp inn outp outn vdd vss @TOP@

* loads
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1
tran 2n 10u

* average over the last 500 ns of each state
let low_from = 4.5u
let low_to = 5u
let high_from = 9.5u
let high_to = 10u
meas tran current_low avg i(vsupply) from=$&low_from to=$&low_to
meas tran current_high avg i(vsupply) from=$&high_from to=$&high_to
echo "clock stopped low"
let idd_ua = -current_low*1e6
print idd_ua
echo "clock stopped high"
let idd_ua = -current_high*1e6
print idd_ua
.endc

.end
