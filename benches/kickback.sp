* comparator kickback onto held 1 pF input nodes, at 10 mV of each sign

.param vin=10m
.param tedge=50p
.param vgate=1.8
.param tclose=0.5n
.param topen=0.5n

* supplies and clock, 100 MHz with the evaluation in the second half
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)

* The switches are gated at 1.8 V, the devices' rating, and not at vdd,
* because at 1.0 V and -40 C a switch gated at vdd does not settle a node at
* half the supply. They close tclose after the clock falls and open topen
* before it rises, so the held nodes float through every decision.
vsample sample 0 pulse(0 {vgate} {tclose} {tedge} {tedge} {5n-tclose-topen-tedge} 10n)

* Inputs of 10 mV and not 1 mV, because at ss_1v0_125 the reset still moves
* x and y when the switches open and takes up to 3 mV off the held difference,
* which turned a 1 mV input to the wrong sign.
vplus inhigh 0 {vdd/2+vin/2}
vminus inlow 0 {vdd/2-vin/2}

* input switches
xswitch_inp_positive inhigh sample inp_positive 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xswitch_inn_positive inlow sample inn_positive 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xswitch_inp_negative inlow sample inp_negative 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xswitch_inn_negative inhigh sample inn_negative 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* held nodes
chold_inp_positive inp_positive 0 1p
chold_inn_positive inn_positive 0 1p
chold_inp_negative inp_negative 0 1p
chold_inn_negative inn_negative 0 1p

* devices under test, one for each sign
xpositive clk inp_positive inn_positive outp_positive outn_positive vdd vss @TOP@
xnegative clk inp_negative inn_negative outp_negative outn_negative vdd vss @TOP@

* loads
cload_pp outp_positive 0 20f
cload_np outn_positive 0 20f
cload_pn outp_negative 0 20f
cload_nn outn_negative 0 20f

.control
set num_threads=1
tran 10p 21n

* the second decision, from just before its clock edge at 15 ns to the next
* closing of the switches at 20.5 ns
let reference_time = 14.9n
let window_end = 20.5n

* A window that runs past the end of the run prints a kick of 1 V, because
* ngspice takes the largest value over an empty span as zero.
let run_end = time[length(time)-1]
foreach node inp_positive inn_positive inp_negative inn_negative
  if window_end > run_end
    let kickback_mv = 1e3
  else
    meas tran reference find v($node) at=$&reference_time
    let excursion = abs(v($node)-reference)
    meas tran largest max excursion from=$&reference_time to=$&window_end
    let kickback_mv = largest*1e3
  end
  echo "held node $node"
  print kickback_mv
end
.endc

.end
