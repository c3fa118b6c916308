* comparator delay at 1 mV of each sign, in steady clocking and after a stopped clock, each after an opposite decision

.param vin=1m
.param vpreset=50m
.param tidle=10u
.param tedge=50p

* Supplies and clock. The clock rises at 5, 15, 25 and 35 ns, stops low from
* 40 ns for tidle and rises once more. The third and the fifth rise are judged.
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pwl(0 0 5n 0 {5n+tedge} {vdd} 10n {vdd} {10n+tedge} 0 15n 0 {15n+tedge} {vdd}
+ 20n {vdd} {20n+tedge} 0 25n 0 {25n+tedge} {vdd} 30n {vdd} {30n+tedge} 0 35n 0 {35n+tedge} {vdd}
+ 40n {vdd} {40n+tedge} 0 {40n+tidle} 0 {40n+tidle+tedge} {vdd} {45n+tidle} {vdd} {45n+tidle+tedge} 0)

* Each judged cycle follows one that decided the opposite sign at vpreset, as
* a SAR's next bit can follow its last, so that a latch which keeps part of
* its last decision is judged against it. The input turns 1 ns into each
* reset phase, and before the stop, so the stopped latch holds vin.
vdifference difference 0 pwl(0 {-vpreset} 21n {-vpreset} {21n+tedge} {vin} 31n {vin} {31n+tedge} {-vpreset}
+ 41n {-vpreset} {41n+tedge} {vin})

* inputs about half the supply
einhigh inhigh 0 value={vdd/2+v(difference)/2}
einlow inlow 0 value={vdd/2-v(difference)/2}

* The judged evaluation phases and the reset phases before them are stepped at
* 10 ps at most. Steps of up to 1 ns through the reset phase left tens of mV of
* false imbalance on the outputs at the judged edge, which took 0.5 ns off the
* steady delay at tt (Hand sizing of comparator_conventional, Finger forms and
* the steady delay).
vstep_steady step_steady 0 pulse(0 1m 20n 5p 5p 5p 20p 500)
rstep_steady step_steady 0 1meg
vstep_idle step_idle 0 pulse(0 1m {35n+tidle} 5p 5p 5p 20p 500)
rstep_idle step_idle 0 1meg

* devices under test, one for each sign
xpositive clk inhigh inlow outp_positive outn_positive vdd vss @TOP@
xnegative clk inlow inhigh outp_negative outn_negative vdd vss @TOP@

* loads
cload_pp outp_positive 0 20f
cload_np outn_positive 0 20f
cload_pn outp_negative 0 20f
cload_nn outn_negative 0 20f

.control
set num_threads=1
tran 1n 10.055u
let half = v(vdd)[0]/2
let window = 5n

* the output difference must reach half the supply with the sign of the input
let decision_positive = v(outp_positive)-v(outn_positive)
let decision_negative = v(outn_negative)-v(outp_negative)

meas tran clock_steady when v(clk)=half rise=3
meas tran clock_idle when v(clk)=half rise=5

* times are taken as differences, because a measured time near 10 us keeps only 10 ps
let delay_steady_positive = -1
let delay_steady_negative = -1
let delay_idle_positive = -1
let delay_idle_negative = -1
meas tran delay_steady_positive trig v(clk) val=$&half rise=3 targ decision_positive val=$&half rise=1 td=$&clock_steady
meas tran delay_steady_negative trig v(clk) val=$&half rise=3 targ decision_negative val=$&half rise=1 td=$&clock_steady
meas tran delay_idle_positive trig v(clk) val=$&half rise=5 targ decision_positive val=$&half rise=1 td=$&clock_idle
meas tran delay_idle_negative trig v(clk) val=$&half rise=5 targ decision_negative val=$&half rise=1 td=$&clock_idle

* the output difference 100 ps before the clock falls on the cycle before each judged one
meas tran before_steady_positive find decision_positive at=19.9n
meas tran before_steady_negative find decision_negative at=19.9n
meas tran before_idle_positive find decision_positive at=39.9n
meas tran before_idle_negative find decision_negative at=39.9n

* An undecided or wrongly decided cycle counts the whole half period. The
* figure opposite says whether the cycle before it decided the other sign.
foreach case steady_positive steady_negative idle_positive idle_negative
  let before = before_{$case}
  let opposite = 0
  if before < -half
    let opposite = 1
  end
  let delay = delay_{$case}
  if delay > 0 and delay < window
    let delay_ns = delay*1e9
    let resolved = 1
  else
    let delay_ns = window*1e9
    let resolved = 0
  end
  echo "case $case"
  print delay_ns
  print resolved
  print opposite
end
.endc

.end
