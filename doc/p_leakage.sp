* off and on current per um of pfet_01v8_lvt against channel length

.lib LIBRARY CORNER
.temp TEMP
.param supply=SUPPLY
.param gate_level=GATE

* off with the gate at the supply, on with it at 0
vgate g 0 {gate_level*supply}
v035 d035 0 {supply}
x035 0 g d035 d035 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
v050 d050 0 {supply}
x050 0 g d050 d050 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
v070 d070 0 {supply}
x070 0 g d070 d070 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
v100 d100 0 {supply}
x100 0 g d100 d100 sky130_fd_pr__pfet_01v8_lvt w=1 l=1.0

.control
set num_threads=1
op
let current_035 = -i(v035)*1e6
let current_050 = -i(v050)*1e6
let current_070 = -i(v070)*1e6
let current_100 = -i(v100)*1e6
print current_035 current_050 current_070 current_100
.endc

.end
