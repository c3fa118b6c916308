# Benches of the comparator

Every bench is a plain ngspice deck under `benches/`, apart from the noise bench, which is a Tcl command that writes and runs its own decks. A deck names the cell under test `@TOP@`, and `make benches` writes it into `build/benches/` with the cell of `[vars] top` in that place (`benches/instantiate.tcl`), which is the copy that `signoff` runs. A deck without the placeholder, or one that names another comparator cell, is refused. `signoff run signoff/comparator.toml` runs each bench at the nine corners of the specification on the extracted netlist of `[vars] top`, and runs the offset bench also on 40 mismatch samples at tt and at fs_1v0_m40. Each output carries 20 fF, the clock runs at 100 MHz with the evaluation in its second half and 50 ps edges, and the input common mode is half the supply.

| Bench | File | Stimulus | Figures | Rows |
|---|---|---|---|---|
| delay | benches/delay.sp | 1 mV of each sign, each judged cycle after a decision of the other sign at 50 mV, in steady clocking and after the clock stopped low for 10 us | delay_ns, resolved, opposite | delay_1mv, delay_1mv_tt |
| offset | benches/offset.sp | inp ramped from -50 mV to +50 mV about inn and back, 0.2 mV a cycle | offset_mv, hysteresis_mv, trip_up_mv, trip_down_mv, trips_found | offset_systematic, offset_sigma |
| noise | benches/noise.tcl | decisions at levels about the trip points, with a random current in every transistor | noise_mv, noise_error_mv | noise_rms |
| kickback | benches/kickback.sp | each input held on 1 pF behind a kit switch that opens before the clock rises | kickback_mv | kickback |
| energy | benches/energy.sp | 1 mV of alternating sign at 1.2 V | energy_fj, energy_supply_fj, energy_clock_fj | energy_1v2 |
| leakage | benches/leakage.sp | the clock stopped low for 5 us, then high | idd_ua | idd_stopped |

## Delay

The delay is timed from the clock crossing half the supply to the output difference reaching half the supply with the sign that the input sets, for both signs, on the third cycle and on the first cycle after the stop. A cycle that does not decide within the 5 ns half period prints 5 ns and `resolved = 0`.

Each judged cycle follows a cycle whose input has the other sign and 50 mV, as a SAR's next bit can follow its last. The clock rises at 5, 15, 25 and 35 ns, stays low for 10 us from 40 ns and rises once more. The input is -50 mV on the first two cycles, turns to +1 mV 1 ns into the third reset phase, back to -50 mV 1 ns into the fourth, and to +1 mV 1 ns into the stop, so the third and the fifth cycles are judged, each after an opposite decision. The block for the other sign sees the same input with the sign reversed. A latch that keeps part of its last decision, because its reset is incomplete, is then judged against that decision, where an input of one sign on every cycle would help it. `opposite` is 1 when the output difference 100 ps before the clock falls on the cycle before the judged one is past half the supply with the other sign, and 0 when that cycle did not decide. The reset phase before each judged edge and the judged evaluation phase are stepped at 10 ps at most. `make delay-sweep` runs the same deck at 0.5, 1, 2, 5, 10 and 50 mV through `signoff sim ... delay --at vin=...` and writes `doc/delay_sweep.md`.

## Offset

inn is held at half the supply and inp starts 50 mV below it for ten cycles, which are not judged, because the first decision after the operating point has the wrong sign at ss_1v0_m40. inp then rises to 50 mV above inn over 500 cycles and falls back over 500 more. Each decision is read from the sign of outp - outn 100 ps before the clock falls, and paired with the input difference at its own clock rise. The upward trip point (`trip_up_mv`) is the midpoint between the last decision below and the next decision above on the rising ramp, and the downward one (`trip_down_mv`) the reverse. `offset_mv` is the trip point farther from zero, the upward one when both are as far, and `hysteresis_mv` the upward trip point minus the downward one, so a comparator that holds its last decision shows a positive hysteresis. The mean of the two trip points would hide such a comparator: the conventional latch with 1.5/0.7 um reset devices had 62.98 mV of hysteresis at ss_1v0_125 and a mean of -0.1 mV in `signoff run` at commit 53da2f8.

A ramp that never reaches the new sign takes the far edge of the span as its trip point, and one whose first decision already has the new sign takes the near edge. The edge is 50 mV from zero, farther than any trip point inside the span, so when either ramp finds no trip point `offset_mv` is at the edge and the row fails. `trips_found` says how many ramps found one.

The transient keeps a maximum step of 100 ps. The decks that `signoff sim signoff/comparator.toml offset` wrote for the layout of commit 4222224 were run again with ngspice at steps down to 10 ps. At tt and at the cold corners the trip points agreed to 0.01 mV with the run at 10 ps. At ss_1v0_125, where the outputs are only partly resolved when sampled, they moved by up to 0.4 mV between steps of 100 ps and 10 ps.

## Noise

The input-referred noise is fitted to decisions at several input levels, with the noise of each transistor injected as a random current sized from the device's own noise at its bias during integration. The command runs these steps in the run folder that signoff gives it.

1. The offset bench, on the block as it is, gives the upward and downward trip points without noise. A ramp that finds no trip point stops the bench.
2. A transient at the mean of the two trip points takes every node voltage of the block in the middle of the integration of the third cycle. In a block whose outputs are its cross-coupled latch nodes, as in the conventional latch and the dual-foot variant, the integration is taken to end when the output common mode has fallen to three quarters of the supply, or when a delayed clock inside the block rises. The double-tail latch has a criterion of its own (The double-tail latch). The integration lasts the whole evaluation phase when no criterion is met.
3. Each transistor of the netlist is copied alone with its four terminals held at those voltages, so that it is frozen with the clock high, a delayed clock low and the internal nodes at their transient values. An ngspice `.noise` run of each copy reads its drain current noise through a unit current-controlled source at 1 MHz and at 1/(2 T), where T is the integration time. The density at 1/(2 T) sizes its source.
4. The input pair's noise over the integration, referred to the input as sqrt(S / (2 gm^2 T)), gives the first spacing of the levels (`noise_estimate_mv`).
5. A copy of the block gets one random current between the drain and the source of every transistor. Each is a Gaussian value held for a step of T/5, at most 100 ps and a divisor of 5 ns, with an rms of sqrt(S / (2 step)), and flows only while the clock is high. The density is that of the integration, and during reset the tail is off and the input pair carries no current, so a source left on through reset would add a random walk on x and y that the circuit does not have.
6. Decisions are taken in pairs of cycles. A preset cycle with an input 20 mV beyond both trip points sets the latch's memory, and the next cycle is measured. A latch whose x and y are not reset remembers its last decision, as the conventional latch with 1.5/0.7 um reset devices did (62.98 mV of hysteresis at ss_1v0_125 in Earlier figures of the conventional latch), so a measured decision that followed another measured decision would mix that memory into the noise. The present block resets at every corner (at most 0.78 mV of hysteresis), and the presets stay so that a latch whose memory returns is measured the same way. Group below follows a preset below and has its levels about the upward trip point, and group above the reverse. The levels are -2, -1, -0.5, 0, 0.5, 1 and 2 times the spacing, 20 decisions each.
7. A probit fit with one mean for each group and one sigma for both gives `noise_mv`, the trip points with noise (`noise_trip_up_mv`, `noise_trip_down_mv`) and the standard error of the sigma (`noise_error_mv`) from the inverse of the information matrix. A further pass recentres the levels on the fitted means with the fitted sigma as spacing while the standard error exceeds 10% of the sigma, and the passes are pooled, up to three. Levels that all give one outcome are narrowed by four, and levels that lie wholly on one side are moved and widened by four.

A fit needs two levels or more with both outcomes in each group and levels on both sides of each trip point. Otherwise the decisions are a failed measure, the command exits with an error, and the row has no value at that corner.

The noise sources are ngspice `trrandom` sources, not `trnoise`. With `.option seed=1`, two ngspice runs of a probe deck outside the project, a 10 kohm resistor's noise current on 1 pF, gave 65.1 uV and 62.4 uV rms with `trnoise` and 63.6 uV twice with `trrandom`, so only `trrandom` repeats, and the bench is then repeatable. ngspice keeps the first seed that a deck sets, so each pass writes the header with a seed of its own (1001, 1002, 1003), because passes with one seed draw the same values and pooled passes would not be independent. A mismatch sample fixes the seed for its devices, so the bench refuses to run on one.

## Kickback

Each input is driven through a sky130_fd_pr__nfet_01v8 switch (W = 4 um, L = 0.15 um) from a source at half the supply ± 5 mV onto a node held by 1 pF. The switch gates swing to 1.8 V, the devices' rating, because at 1.0 V and -40 C a switch gated at vdd does not settle a node at half the supply. The switches close 0.5 ns after the clock falls and open 0.5 ns before it rises, so the held nodes float through every decision. Two blocks, one for each input sign, are driven this way. `kickback_mv` is the largest |v(held) - v(held at 14.9 ns)| from 14.9 ns to 20.5 ns, over the second decision, for each of the four held nodes, so the switch's own charge at opening is not counted. The input is 10 mV and not 1 mV, because at ss_1v0_125 the reset still moves x and y when the switches open, and in `signoff sim signoff/comparator.toml kickback` on the layout of commit 4222224 it took up to 3 mV off the held difference.

## Energy

The input changes sign in every reset phase. Over four cycles after two of start-up, `energy_supply_fj` is the charge from the supply times vdd per decision, and `energy_clock_fj` is vdd times the net charge that the clock source delivers from the start of each rising edge to the start of the falling edge, per decision. That charge comes back on the falling edge and a clock driver dumps it to ground, so a whole-cycle integral would be near zero. `energy_fj` is their sum and is the figure of the row. Taking only the positive part of the clock current instead counted the step-to-step ringing of the trapezoidal rule at the 10 ps step. On the layout of commit 4222224 at tt, `signoff sim signoff/comparator.toml energy` read 89.6 fJ that way and 73.6 fJ with the net charge of the bench of commit ef42808, and a probe deck outside the project with the same stimulus gave 74.1 fJ with the gear method and 73.7 fJ at a 1 ps step.

## Clock-stopped current

The clock stays low for 5 us from the start and then high after one decision of 10 mV. `idd_ua` is the mean supply current over the last 500 ns of each state, printed first with the clock low and then with it high. The deck prints the current of `vsupply` times 1e6, so the figure is in uA whatever its size. The double-tail draws tens of pA with the clock stopped at 27 C on its schematic (7.4e-05 uA stopped low at tt, 1.0 V and 27 C, from `signoff sim build/study/doubletail/comparator.toml energy leakage --schematic --corner tt --at vdd=1.0,1.4 --at temp=27` at commit 9c95c8b), which signoff would otherwise take for a figure printed without its unit's prefix and leave unmeasured, so the bench names `idd_ua` in `as_printed`.

## Checks of the benches

The bench tests run each bench on behavioural stand-ins through `signoff sim` (`make test`).

| Bench | Tests | What they check |
|---|---|---|
| delay | benches-1.1 to 1.7 | a known delay, outputs that fall together, the wrong sign, the first decision after the stop, a stand-in with memory that reads 2.5 ns after an opposite decision and 0.5 ns with the input sign held on every cycle, a stand-in without memory that reads the same under both stimuli |
| offset | offset-1.1 to 4.3 | offsets of ±3 mV within 0.3 mV, a trip just inside the span, trips beyond it on either side and in either ramp, hysteresis of both signs, unequal trip points in both orders read as the farther one, 20 mV of hysteresis about zero failing the systematic offset row, outputs that never differ, a garbled and a missing figure |
| all decks | benches-5.1 to 5.6 | every deck that signoff runs instantiates the cell of `[vars] top` and nothing else, a deck that names another comparator cell or has no placeholder is refused, a garbled cell name and a missing deck |
| noise | noise-1.1 to 5.3 | 0.5 mV of injected noise within 20% and three standard errors, 0.2 mV of offset with 0.5 mV of noise read as 0.5 mV, no noise a failed measure, the fit against exact tallies, its standard error against a hand calculation and against the spread of 200 fits, the source amplitude against kT/C in a second simulation, the netlist reader, the end of the integration for each topology and for a double-tail with unnamed nets, the earlier of the double-tail's two measures in either order, the study's configuration of the noise command |
| kickback | kickback-1.1 to 2.6 | coupling of 10 fF and more from the clock against C/(C + 1 pF) times the clock step, unequal coupling in both orders, a garbled, missing or infinite figure |
| energy | benches-2.1 to 2.3 | 100 fF charged from the supply, 50 fF on the clock against C vdd^2, supply and clock shares together |
| leakage | benches-3.1 | both clock levels, in order |

Runs of the noise bench on the extracted block of commit 53da2f8 check it against the calculation and against its own step. With sources on the input devices only, it gave 0.309 ± 0.024 mV at tt and 0.470 ± 0.037 mV at ff_1v4_125, against the input pair's estimates of 0.256 mV and 0.320 mV. The estimate takes the integration to end when the output common mode has fallen by a quarter of the supply, and the input pair goes on integrating after that, so it reads low. With the step limit halved to 50 ps at tt the bench gave 0.342 ± 0.027 mV, against 0.292 ± 0.022 mV at 100 ps, a difference of 1.4 combined standard errors. With 25 ps at ff_1v4_125 it gave 0.554 ± 0.045 mV, against 0.546 ± 0.045 mV at 57.5 ps. These runs replace the bench's noisy copy with one that keeps only the chosen sources or changes the step limit, through a script outside the project (the procedures of benches/noise.tcl with the step limit set and the list of devices filtered).

## Figures at the nine corners

The figures below are those of `signoff run signoff/comparator.toml` at commit c6e706e, run on a clean clone of that commit, on the extracted layout of the conventional latch (Layout, Conventional latch) with M1 and M2 at 20 um, M7 and M8 at 2.0/0.5 um and the delay bench that judges each cycle after an opposite decision. Delays are steady positive, steady negative, after the stop positive and after the stop negative, and n.r. marks a cycle that did not decide within 5 ns. Kickback is the largest of the four held nodes. Energy is the total, the supply share and the clock share, at 1.2 V. The clock-stopped current is with the clock low and with it high.

| Corner | Delay (ns) | Offset (mV) | Hysteresis (mV) | Noise (mV) | Kickback (mV) | Energy (fJ) | Clock-stopped current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.76 / 1.90 / 1.86 / 1.90 | -0.21 | -0.02 | 0.308 ± 0.023 | 23.3 | 232.8 / 169.5 / 63.2 | 2.55e-05 / 0.000713 |
| ss_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -0.21 | -0.02 | 0.266 ± 0.020 | 6.3 | 196.8 / 139.5 / 57.3 | 1.21e-05 / 3.39e-06 |
| ss_1v0_125 | n.r. / n.r. / 4.33 / 4.34 | -0.59 | 0.78 | 0.373 ± 0.027 | 17.7 | 257.4 / 192.4 / 65.0 | 0.0015 / 0.0128 |
| ff_1v4_m40 | 0.87 / 0.96 / 0.90 / 0.95 | -0.21 | -0.02 | 0.306 ± 0.024 | 30.4 | 218.1 / 155.4 / 62.7 | 1.94e-05 / 6.66e-05 |
| ff_1v4_125 | 1.11 / 1.23 / 1.15 / 1.21 | -0.41 | -0.02 | 0.529 ± 0.042 | 40.5 | 285.1 / 215.0 / 70.1 | 0.00265 / 0.387 |
| sf_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -0.39 | 0.58 | 0.206 ± 0.015 | 12.9 | 211.1 / 152.2 / 58.9 | 1.34e-05 / 4.26e-06 |
| fs_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -0.41 | -0.02 | 0.319 ± 0.024 | 5.7 | 202.2 / 140.6 / 61.6 | 1.19e-05 / 0.000371 |
| sf_1v4_125 | 1.23 / 1.45 / 1.26 / 1.38 | -0.41 | -0.02 | 0.547 ± 0.044 | 41.0 | 270.3 / 204.0 / 66.3 | 0.00308 / 0.00614 |
| fs_1v4_125 | 1.31 / 1.41 / 1.38 / 1.41 | -0.21 | -0.02 | 0.543 ± 0.044 | 35.1 | 273.9 / 205.2 / 68.7 | 0.00144 / 0.835 |

With mismatch, the offset sigma of 40 samples is 2.29 mV at tt and 2.49 mV at fs_1v0_m40, against 4 mV.

Every binding row but delay_1mv holds at every corner. At ss_1v0_m40 and fs_1v0_m40 the block decides no input up to 50 mV within the 5 ns evaluation phase, so its offset and noise figures there are read from an undecided output difference. At the seven other corners each judged cycle followed a cycle that decided the other sign at 50 mV (`opposite = 1`). The outputs reset at every corner, so the offset ramps find both trip points everywhere and the hysteresis is at most 0.78 mV, at ss_1v0_125. At ss_1v0_125 the steady cycle after an opposite decision does not decide within 5 ns. The latch with 1.5/0.7 um reset devices read 1.42 ns there, with the input sign held in `signoff run` at commit 53da2f8 and after an opposite decision on its schematic (the runs in the header of sizes/conventional.tcl), because its reset was incomplete. The figures after a stop hold when the input of the first decision is applied while the clock is stopped, as in the delay bench. Another input held during the stop moves the trip point of the first decision toward it, past the offset limit at some corners. The delay row is out of reach (Delay row, attempts 1 to 4) and stands in `signoff/pending` with these figures. The kickback row, a stretch row, is missed at every corner, by up to 41.0 mV at sf_1v4_125.

### Systematic offset after extraction

The common-centroid array, the mirrored latch and the clock wire on the centre line are there to keep the systematic offset of the extraction near that of the schematic. The extraction reads -0.21 mV to -0.59 mV at the nine corners, against 0.01 mV at every corner on the schematic of the same sizes, with no hysteresis (`signoff sim signoff/comparator.toml offset delay energy leakage --schematic --samples 0` on the tree of commit c6e706e). At tt, -0.21 mV is one step of the 0.2 mV ramp. The same schematic run draws 257.5 fJ at ff_1v4_125, so the extraction adds 27.6 fJ there, most of it on x, y and tail (Layout, Wire capacitance).

## Earlier figures of the conventional latch

The figures below are those of `signoff run signoff/comparator.toml` at commit 53da2f8, on the extracted layout of the conventional latch with the 12 um tail, when it was `[vars] top`. Delays are steady positive, steady negative, after the stop positive and after the stop negative, and n.r. marks a cycle that did not decide within 5 ns. Kickback is the largest of the four held nodes. Energy is the total, the supply share and the clock share, at 1.2 V. The clock-stopped current is with the clock low and with it high.

| Corner | Delay (ns) | Offset (mV) | Hysteresis (mV) | Noise (mV) | Kickback (mV) | Energy (fJ) | Clock-stopped current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.50 / 1.62 / 1.70 / 1.87 | -0.2 | 1.18 | 0.292 ± 0.022 | 26.3 | 241.3 / 178.3 / 63.0 | 2.56e-05 / 0.000403 |
| ss_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -0.2 | -0.02 | 0.271 ± 0.021 | 7.4 | 192.2 / 135.1 / 57.1 | 1.22e-05 / 3.42e-06 |
| ss_1v0_125 | 1.42 / 1.43 / 3.92 / 4.26 | -0.1 | 62.98 | no value | 18.9 | 248.4 / 184.1 / 64.3 | 0.00112 / 0.00759 |
| ff_1v4_m40 | 0.82 / 0.94 / 0.83 / 0.96 | -0.4 | -0.02 | 0.274 ± 0.021 | 34.9 | 224.7 / 162.1 / 62.6 | 1.95e-05 / 4.02e-05 |
| ff_1v4_125 | 1.04 / 1.24 / 1.06 / 1.27 | -0.5 | 0.18 | 0.546 ± 0.045 | 46.2 | 295.7 / 225.9 / 69.8 | 0.00226 / 0.238 |
| sf_1v0_m40 | n.r. / n.r. / n.r. / n.r. | 50.0 | 0.00 | no value | 14.1 | 200.7 / 142.5 / 58.2 | 1.35e-05 / 4.68e-06 |
| fs_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -0.4 | -0.02 | 0.263 ± 0.020 | 6.9 | 208.9 / 147.3 / 61.6 | 1.2e-05 / 0.000219 |
| sf_1v4_125 | 1.87 / n.r. / 1.16 / 1.50 | -0.7 | 3.38 | 0.538 ± 0.043 | 45.9 | 248.5 / 183.5 / 65.1 | 0.0027 / 0.0036 |
| fs_1v4_125 | 1.23 / 1.40 / 1.27 / 1.44 | -0.4 | -0.02 | 0.468 ± 0.037 | 40.2 | 290.9 / 222.4 / 68.5 | 0.00105 / 0.526 |

With mismatch, the offset sigma of 40 samples is 1.887 mV at tt and 1.798 mV at fs_1v0_m40, against 4 mV.

The offset at sf_1v0_m40 reads the edge of the span, because the reset devices do not bring the losing output back up within the 5 ns low phase there, so the latch keeps one decision over the whole ramp. The noise has no value at sf_1v0_m40 for the same reason, and none at ss_1v0_125, where the latch's memory of its last decision moves the trip point by tens of mV. After a preset beyond both trip points no level about the downward trip point gave both outcomes within the three passes. The kickback row, a stretch row, is missed at every corner, by up to 46.2 mV at ff_1v4_125, because the 24 um input devices couple the tail's fall onto the held nodes.

The tail of the searched sizes was 15 um. With it the extracted block drew 308.8 fJ at ff_1v4_125 (227.8 fJ from the supply and 81.0 fJ from the clock), over the 300 fJ of energy_1v2. A tail of 12 um over the same four fingers draws 295.7 fJ there, keeps the steady delay at ss_1v0_125 within the row (1.42 ns and 1.43 ns), and adds 0.03 ns to 0.05 ns to the steady delay at tt. Input devices of 20 um instead, or both changes, also met the energy row, but took the steady delay at ss_1v0_125 to 1.79 ns and 1.93 ns. The 15 um figures come from `signoff sim signoff/comparator.toml energy` with the energy bench of commit ef42808 on the layout of commit 4222224, and the three others from `signoff sim signoff/comparator.toml energy delay leakage` with the same bench on layouts drawn from edited copies of that sizes file.

## The double-tail latch

The benches measure `comparator_doubletail` unchanged, apart from the end of the integration in the noise bench. In the double-tail latch clkd rises one gate after the clock and only ends the precharge of fn and fp, and the outputs move only after the latch has decided, so neither measure of step 2 marks the integration there. Its integration ends when the common mode of fn and fp has fallen to half the supply, or when the higher of latchp and latchn has risen to a quarter of the supply, whichever comes first. The bench chooses the criterion by the nets of the cell's subcircuit. A cell with transistors that has neither all four double-tail nets nor outputs that are cross-coupled latch nodes is a failed measure, so an extracted double-tail whose internal nets carry no labels is refused instead of being measured on its outputs. A cell without transistors, such as the behavioural stand-ins of the tests, is measured on its outputs.

The noise sources flow only while the clock is high, as in the other topologies, because tail1 is off during reset and M9 and M10 then hold the latch nodes at ground.

`make study` runs every bench of `signoff/comparator.toml` on the schematic netlist of each topology at the nine corners, the offset bench also on its 40 mismatch samples at tt and fs_1v0_m40. The benches can be narrowed on the command line (`make study STUDY_BENCHES="delay energy leakage"`), and `make build/study/doubletail/sim.done JOBS=3` runs the simulation step of one topology alone. With three runs at a time, that step took 18 minutes on the start sizes of the search (sizes/start/doubletail.tcl).

| Bench | Runs | Wall time with three runs at a time |
|---|---|---|
| offset | 9 corners and 80 mismatch samples | 9.3 min |
| noise | 9 corners | 8.8 min |
| delay | 9 corners | 21 s |
| energy, leakage, kickback | 9 corners each | 4 s to 9 s each |

A noise run took 130 s to 206 s. On the start sizes the fall of fn and fp ended the integration at six corners, between 0.31 ns and 1.52 ns after the clock edge. At ss_1v0_125 the latch started first (1.24 ns), and at ss_1v0_m40 and fs_1v0_m40, where fn and fp never fell to half the supply, the latch started 4.89 ns and 4.31 ns after the edge.

### Figures of the double-tail latch at the nine corners

The figures below are those of `signoff run signoff/comparator.toml` at commit ce7a447, on the extracted layout of the double-tail latch (Layout of the double-tail latch). Delays are steady positive, steady negative, after the stop positive and after the stop negative, and n.r. marks a cycle that did not decide within 5 ns. Kickback is the largest of the four held nodes. Energy is the total, the supply share and the clock share, at 1.2 V. The clock-stopped current is with the clock low and with it high.

| Corner | Delay (ns) | Offset (mV) | Hysteresis (mV) | Noise (mV) | Kickback (mV) | Energy (fJ) | Clock-stopped current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 2.63 / 2.62 / 2.81 / 2.79 | 0.0 | 0.78 | 0.614 ± 0.049 | 13.3 | 282.9 / 241.0 / 41.9 | 8.12e-05 / 0.000589 |
| ss_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -50.0 | 0.00 | no value | 2.7 | 245.3 / 208.2 / 37.1 | 1.39e-05 / 9.41e-06 |
| ss_1v0_125 | n.r. / n.r. / n.r. / n.r. | 50.0 | 0.00 | no value | 9.0 | 280.9 / 237.4 / 43.5 | 0.00244 / 0.00963 |
| ff_1v4_m40 | 1.48 / 1.48 / 1.50 / 1.50 | 0.0 | -0.02 | 0.565 ± 0.046 | 17.5 | 273.8 / 232.5 / 41.3 | 2.35e-05 / 8e-05 |
| ff_1v4_125 | 1.82 / 1.77 / 1.84 / 1.79 | 0.0 | -0.02 | 0.922 ± 0.076 | 22.5 | 340.4 / 292.4 / 48.1 | 0.0463 / 0.456 |
| sf_1v0_m40 | n.r. / n.r. / n.r. / n.r. | 50.0 | 0.00 | no value | 5.1 | 231.5 / 195.0 / 36.5 | 1.41e-05 / 1.18e-05 |
| fs_1v0_m40 | n.r. / n.r. / n.r. / n.r. | -50.0 | 0.00 | no value | 2.4 | 291.1 / 249.1 / 42.0 | 3.5e-05 / 0.000668 |
| sf_1v4_125 | 1.94 / 1.89 / 2.30 / 2.13 | 0.4 | 3.98 | 1.336 ± 0.119 | 22.7 | 284.6 / 241.5 / 43.1 | 0.00219 / 0.00476 |
| fs_1v4_125 | 2.11 / 2.02 / 2.16 / 2.05 | 0.2 | -0.02 | 0.778 ± 0.062 | 19.8 | 353.8 / 305.1 / 48.7 | 0.117 / 0.973 |

With mismatch, the offset sigma of 40 samples is 7.60 mV at tt and 19.76 mV at fs_1v0_m40, against 4 mV. At fs_1v0_m40 35 of the 40 samples find no trip point.

At the four 1.0 V corners the extracted latch does not decide within the 5 ns half period, so the offset ramps find no trip point, the bench prints the edge of the span, and the noise bench stops for want of a trip point. The extraction is slower than the schematic at every corner, 2.62 ns against 1.80 ns steady at tt (the schematic's figure from `signoff sim signoff/comparator.toml delay --schematic --samples 0`, run on the tree of commit 221a2ac, whose schematic and delay bench commit ce7a447 keeps). Most of the difference is the wire capacitance of latchp and latchn, about 5.9 fF each against a few fF of their devices: the tt deck of the run above, with the two nodes' wire capacitors taken out and run with ngspice outside the project, decided in 1.93 ns and 1.96 ns steady. The rows that these figures leave unmet stand in `signoff/pending`.

### Systematic offset of the double-tail after extraction

The common-centroid array, the mirrored latch and the clock tracks placed alike on either side of the latch tracks are there to keep the systematic offset of the extraction at that of the schematic. The offset bench without mismatch was run at the nine corners on both views at commit ce7a447, with `signoff sim signoff/comparator.toml offset --samples 0 -j 2` and the same with `--schematic`.

| Corner | Extracted offset (mV) | Extracted hysteresis (mV) | Schematic offset (mV) | Schematic hysteresis (mV) |
|---|---|---|---|---|
| tt | 0.0 | 0.78 | 0.0 | -0.02 |
| ss_1v0_m40 | no trip point (-50) | 0.00 | 0.0 | 0.78 |
| ss_1v0_125 | no trip point (+50) | 0.00 | 0.1 | 7.78 |
| ff_1v4_m40 | 0.0 | -0.02 | 0.0 | -0.02 |
| ff_1v4_125 | 0.0 | -0.02 | 0.0 | -0.02 |
| sf_1v0_m40 | no trip point (+50) | 0.00 | 0.1 | 2.98 |
| fs_1v0_m40 | no trip point (-50) | 0.00 | 0.0 | -0.02 |
| sf_1v4_125 | 0.4 | 3.98 | 0.0 | 0.38 |
| fs_1v4_125 | 0.2 | -0.02 | 0.0 | -0.02 |

Where the extracted latch decides, its offset is within 0.4 mV of the schematic's, at the 0.2 mV resolution of the ramp. At the four 1.0 V corners it does not decide within the half period, so no offset is measured there. Earlier forms of the layout, which were not committed, read 1.4 mV to 6.1 mV at tt and the 1.4 V corners, from clock tracks that coupled a few tens of aF more into one latch node than into the other, and from input units whose drains saw different neighbours (Layout of the double-tail latch).
