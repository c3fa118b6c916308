# Delay row, attempt 3: the dual-foot variant with a clocked reset of x and y and a strong latch

## Circuit and sizes

The dual-foot variant with the clocked reset of x and y taken (`reset_xy 1`), in which Mrx and Mry, two p devices gated by clk, charge x and y to vdd while the clock is low. The latch n devices and the feet are 40 um each, ten times the start's, and the two inverters of the delay chain are two and four times as wide as in the start, to drive the wider feet. The sizes are hand-written in `doc/attempts/delay_1mv_3.tcl`.

| Device | Model | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| Mtail | nfet_01v8_lvt | 10 | 0.35 | 2 |
| M1, M2 | nfet_01v8_lvt | 24 | 1.0 | 4 |
| M3, M4 | nfet_01v8_lvt | 40 | 0.35 | 8 |
| M13, M14 | nfet_01v8_lvt | 40 | 0.35 | 8 |
| M5 to M8 | pfet_01v8_lvt | 4 | 0.35 | 1 |
| Mdn1, Mdp1 | nfet_01v8_lvt, pfet_01v8_lvt | 0.84, 1.68 | 0.35 | 1 |
| Mdn2, Mdp2 | nfet_01v8_lvt, pfet_01v8_lvt | 4, 8 | 0.35 | 1, 2 |
| Mrx, Mry | pfet_01v8_lvt | 1 | 0.35 | 1 |

## Measured figures

`make attempt-delay_1mv_3` at commit 5c689f6, which writes the tool netlist of the sizes and runs `signoff sim` with the delay, energy and leakage benches at the nine corners on it.

| Corner | Steady (ns) | After a 10 us stop (ns) |
|---|---|---|
| tt | 1.70 | 1.71 |
| ss_1v0_m40 | 3.83 | not resolved (5.94) |
| ss_1v0_125 | 2.26 | 3.62 |
| sf_1v0_m40 | not resolved | not resolved (5.73) |
| fs_1v0_m40 | not resolved | not resolved (5.32) |

The four corners at 1.4 V meet the row. The energy row fails at every corner (1040 fJ to 1554 fJ of supply energy) and so does the clock-stopped current at the hot fast corners (11.6 uA with the clock high at fs_1v4_125), because every p device is at L = 0.35 um and the latch is ten times wider. The best figure at the binding corner, ss_1v0_m40, is 3.83 ns steady, the only steady decision of the three attempts at that corner, and no decision within 5 ns after the stop.

## Analysis

The clocked reset makes the state before each evaluation the same after a stop as in steady clocking, and the tt figures show it (1.70 ns and 1.71 ns). At ss_1v0_m40 the first decision after the stop was followed in the delay deck of that corner, run with `ngspice -b` with `meas tran ... find v(node) at=T` lines added. The clock edge kicks x and y from 1.00 V to 1.11 V, clkd reaches 0.93 V about 2 ns after the edge, and the feet then pull x and y to 1 mV together. The outputs fall together to 0.53 V and settle near 0.49 V, with only 2.5 mV between them 5 ns after the edge. At 0.49 V on each output the latch n devices see 0.49 V of gate drive and the latch p devices 0.51 V, both below their thresholds at ss and -40 C, so regeneration runs on weak-inversion currents and does not complete within the high phase.

The 40 um feet equalise x and y within a fraction of a nanosecond, which erases what the input pair integrated, and the wider latch adds capacitance to the outputs faster than it adds current at this bias. Each of the three attempts is therefore limited at the cold 1.0 V corners by the same fact, that with the input common mode at half of a 1.0 V supply no device in the stack is above threshold when the decision must be made. Three changes of the circuit's operation (the conventional latch, the dual-foot variant, and the variant with a clocked reset of x and y and a strong latch) reach no decision within 5 ns at ss_1v0_m40 after a stop, and the two that meet the energy and clock-stopped current rows also miss the steady decision there.

## What the next attempt changes

A further attempt must change the bias of the stack rather than its sizes. The tail already brings the sources of the input pair to within a millivolt of ground, so the gate drive of the pair is the input common mode itself, 0.5 V at 1.0 V. One such move is a forward bias of the input pair's body in an isolated p-well, which lowers its threshold at the cold corners. It adds a well and a bias that neither topology has, and it is not built here.
