* comparator input offset and hysteresis from a slow ramp of inp against inn at half the supply, up and down

.param span=50m
.param tramp=5u
.param tlead=100n
.param tskew=0.5n
.param tedge=50p
.param tsample=9.9n
.csparam span_mv={span*1e3}
.csparam stop={tlead+2*tramp}
.csparam first_sample={tlead+tsample}

* supplies and clock, 100 MHz with the evaluation in the second half
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)

* inp stays at -span about inn for ten cycles, rises to +span in 500 cycles, 0.2 mV a
* cycle, and falls back in 500 more. The ramp turns 0.5 ns into a reset phase, because a
* turn on a clock edge stopped the run with Timestep too small at a 10 ps step.
vplus inp 0 pwl(0 {vdd/2-span} {tlead+tskew} {vdd/2-span} {tlead+tskew+tramp} {vdd/2+span}
+ {tlead+tskew+2*tramp} {vdd/2-span})
vminus inn 0 {vdd/2}

* the input difference at each clock rise, delayed to the sample before the next clock fall
vreference reference 0 pwl(0 {-span} {tlead+tskew} {-span} {tlead+tskew+tramp} {span} {tlead+tskew+2*tramp} {-span})
+ td={tsample-5n}

* device under test
xdut clk inp inn outp outn vdd vss @TOP@

* loads
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1

* One sample a cycle, 100 ps before the clock falls. The ten cycles at -span are not
* judged, because the first decision after the operating point has the wrong sign at
* ss_1v0_m40.
tran 10n $&stop $&first_sample 100p
linearize

* upward ramp in the first half of the samples, downward in the second
let decision = v(outp)-v(outn)
let difference_mv = v(reference)*1e3
let cycles = length(decision)/2
let index = vector(cycles)
let trips_found = 0

* A ramp whose first decision already has the new sign has its trip point before
* the span, and one that never reaches the new sign has it beyond the span. Either
* takes the edge of the span on that side as its trip point. Outputs that are equal
* at the sample make no decision.
foreach sense 1 -1
  let first = (1-$sense)/2*cycles
  let signed = $sense*decision[first,first+cycles-1]
  let ramp_mv = difference_mv[first,first+cycles-1]
  let new = signed gt 0
  let old = signed lt 0
  let first_new = vecmin(index+(1-new)*cycles)
  let first_old = vecmin(index+(1-old)*cycles)
  let last_old = vecmax(old*(index+1))-1
  let next_new = vecmin(index+(1-new*(index gt last_old))*cycles)
  if first_new < first_old
    let trip = -$sense*span_mv
  else
    if next_new < cycles
      let trip = (ramp_mv[last_old]+ramp_mv[next_new])/2
      let trips_found = trips_found+1
    else
      let trip = $sense*span_mv
    end
  end
  if $sense > 0
    let trip_up = trip
  else
    let trip_down = trip
  end
end

* The offset is the trip point farther from zero, not the mean of the two,
* because the mean hides a latch that remembers its last decision: 63 mV of
* hysteresis about zero read as -0.1 mV. A ramp without a trip point has the
* edge of its span, which is the farther one.
let trip_up_mv = trip_up
let trip_down_mv = trip_down
let hysteresis_mv = trip_up-trip_down
if abs(trip_up) >= abs(trip_down)
  let offset_mv = trip_up
else
  let offset_mv = trip_down
end
print offset_mv
print hysteresis_mv
print trip_up_mv
print trip_down_mv
print trips_found
.endc

.end
