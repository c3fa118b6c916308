* M1 of comparator_conventional as one four-finger instance, as four one-finger instances and as extracted: current, terminal capacitances and discharge time

.lib LIBRARY CORNER
.temp TEMP
.param supply=SUPPLY
.param gate_level={supply/2}
.param drain_level={supply/2}
.param gate_ac=0
.param drain_ac=0
.param source_ac=0
.param test_frequency=1meg
.csparam supply={supply}
.csparam test_frequency={test_frequency}

* M1 as one instance with the xschem symbol's diffusion formulas (commit 6ba1d75)
vgate_nf gate_nf 0 dc {gate_level} ac {gate_ac}
vdrain_nf drain_nf 0 dc {drain_level} ac {drain_ac}
vsource_nf source_nf 0 dc 0 ac {source_ac}
xnf drain_nf gate_nf source_nf 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24.0 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* M1 as four instances with the same formulas (commit cc521f1)
vgate_single gate_single 0 dc {gate_level} ac {gate_ac}
vdrain_single drain_single 0 dc {drain_level} ac {drain_ac}
vsource_single source_single 0 dc 0 ac {source_ac}
xsingle_1 drain_single gate_single source_single 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsingle_2 drain_single gate_single source_single 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsingle_3 drain_single gate_single source_single 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xsingle_4 drain_single gate_single source_single 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* M1 as Magic extracts the layout, the drain on the two end diffusions and the middle one
vgate_extracted gate_extracted 0 dc {gate_level} ac {gate_ac}
vdrain_extracted drain_extracted 0 dc {drain_level} ac {drain_ac}
vsource_extracted source_extracted 0 dc 0 ac {source_ac}
xextracted_1 source_extracted gate_extracted drain_extracted 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.5
xextracted_2 drain_extracted gate_extracted source_extracted 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5
xextracted_3 source_extracted gate_extracted drain_extracted 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
xextracted_4 drain_extracted gate_extracted source_extracted 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5

* discharge of 20 fF from the supply by a gate step to half the supply
vstep step 0 pulse(0 {supply/2} 100p 20p 20p 5n 10n)
cload_nf load_nf 0 20f
xstep_nf load_nf step 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24.0 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
cload_single load_single 0 20f
xstep_single_1 load_single step 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xstep_single_2 load_single step 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xstep_single_3 load_single step 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xstep_single_4 load_single step 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
cload_extracted load_extracted 0 20f
xstep_extracted_1 0 step load_extracted 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.5
xstep_extracted_2 load_extracted step 0 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5
xstep_extracted_3 0 step load_extracted 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
xstep_extracted_4 load_extracted step 0 0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
.ic v(load_nf)={supply} v(load_single)={supply} v(load_extracted)={supply}

.control
set num_threads=1

* drain current, uA, and the model bin of one finger of each form
op
let current_nf = -i(vdrain_nf)*1e6
let current_single = -i(vdrain_single)*1e6
let current_extracted = -i(vdrain_extracted)*1e6
print current_nf current_single current_extracted
showmod m.xnf.msky130_fd_pr__nfet_01v8_lvt m.xsingle_1.msky130_fd_pr__nfet_01v8_lvt m.xextracted_1.msky130_fd_pr__nfet_01v8_lvt : wmin wmax lmin lmax
print @m.xnf.msky130_fd_pr__nfet_01v8_lvt[weff] @m.xsingle_1.msky130_fd_pr__nfet_01v8_lvt[weff] @m.xextracted_1.msky130_fd_pr__nfet_01v8_lvt[weff]

* terminal capacitances, fF, with the gate at half the supply and at 0
let half = supply/2
set bias = on
foreach level $&half 0
alterparam gate_level=$level
foreach terminal gate drain source
alterparam gate_ac=0
alterparam drain_ac=0
alterparam source_ac=0
alterparam {$terminal}_ac=1
reset
ac lin 1 $&test_frequency $&test_frequency
let {$terminal}_{$bias}_nf = -imag(i(v{$terminal}_nf))/(2*pi*test_frequency)*1e15
let {$terminal}_{$bias}_single = -imag(i(v{$terminal}_single))/(2*pi*test_frequency)*1e15
let {$terminal}_{$bias}_extracted = -imag(i(v{$terminal}_extracted))/(2*pi*test_frequency)*1e15
print {$terminal}_{$bias}_nf {$terminal}_{$bias}_single {$terminal}_{$bias}_extracted
end
set bias = off
end

* fall of the load to half the supply after the gate step, ps
tran 1p 1n
let trigger_level = supply/4
let target_level = supply/2
meas tran fall_nf trig v(step) val=$&trigger_level rise=1 targ v(load_nf) val=$&target_level fall=1
meas tran fall_single trig v(step) val=$&trigger_level rise=1 targ v(load_single) val=$&target_level fall=1
meas tran fall_extracted trig v(step) val=$&trigger_level rise=1 targ v(load_extracted) val=$&target_level fall=1
let fall_ps_nf = fall_nf*1e12
let fall_ps_single = fall_single*1e12
let fall_ps_extracted = fall_extracted*1e12
print fall_ps_nf fall_ps_single fall_ps_extracted
.endc

.end
