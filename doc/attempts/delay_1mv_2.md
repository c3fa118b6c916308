# Delay row, attempt 2: the dual-foot variant as searched

## Circuit and sizes

The dual-foot variant (`comparator_dualfoot`), the conventional stack with two feet M13 and M14 from x and y to ground, driven by a delayed clock clkd that two inverters (Mdn1 and Mdp1, Mdn2 and Mdp2) make inside the block. The sizes are those that `tclsh sizer/searchsizer.tcl size -topology dualfoot -start sizes/start/dualfoot.tcl -budget 500` wrote at commit 5c689f6. A copy is in `doc/attempts/delay_1mv_2.tcl`.

| Device | Model | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| Mtail | nfet_01v8_lvt | 6.0 | 0.35 | 2 |
| M1, M2 | nfet_01v8_lvt | 16.0 | 1.0 | 4 |
| M3, M4 | nfet_01v8_lvt | 2.67 | 0.35 | 1 |
| M13, M14 | nfet_01v8 | 4.0 | 0.5 | 1 |
| M5, M6 | pfet_01v8_lvt | 2.25 | 0.5 | 1 |
| M7, M8 | pfet_01v8_lvt | 1.0 | 0.7 | 1 |
| Mdn1, Mdp1 | nfet_01v8_lvt, pfet_01v8_lvt | 0.42, 0.84 | 0.35, 0.5 | 1 |
| Mdn2, Mdp2 | nfet_01v8_lvt, pfet_01v8_lvt | 1.0, 2.0 | 0.35, 0.5 | 1 |

Neither option is taken. From the hand-written start the search made five moves in 176 candidates: the output reset devices M7 and M8 narrower, the latch n devices narrower, the feet as nfet_01v8 in place of the low-threshold device, the latch p devices wider and the feet longer. The neighbours two steps away were then tried, none was better, and the search stopped after 198 candidates.

## Measured figures

`signoff sim build/study/dualfoot/comparator.toml delay energy leakage --schematic -j 8 --out build/study/dualfoot/sim`, written and run by `make study-extracted` at commit 5c689f6, on the schematic netlist. The variant has no layout.

| Corner | Steady (ns) | After a 10 us stop (ns) |
|---|---|---|
| tt | 0.98 | 1.53 |
| ss_1v0_m40 | not resolved | not resolved (6.54) |
| ss_1v0_125 | not resolved | 3.18 |
| sf_1v0_m40 | not resolved | 4.39 |
| fs_1v0_m40 | 1.72 | 4.82 |

The other four corners meet the row. The energy row is met (258.8 fJ of supply energy at ff_1v4_125) and so is the clock-stopped current (0.886 uA with the clock high at fs_1v4_125). The best figure at the binding corner, ss_1v0_m40, is no decision within 5 ns steady, and 6.54 ns after the stop.

## Analysis

The steady decision fails at the three slow 1.0 V corners because the outputs are not reset within the 5 ns low phase of the clock. The delay deck of ss_1v0_125, cut to 31 ns and run with `ngspice -b` with `meas tran ... find v(node) at=T` lines added, shows outn at 0.38 V and x at 0.34 V at 24.9 ns, just before the judged edge, where they should be near 1.0 V. At ss_1v0_m40 they reach 0.32 V and 0.30 V. During the low phase clkd is low, so the feet are off and M3, whose gate is the high output, joins the low output to x. The 1 um output reset device must charge both nodes from ground with 1.0 V of gate drive on a slow p device. The evaluation then starts with the outputs already 0.6 V apart, which the bench counts as no decision.

The first move of the search narrowed M7 and M8 from 1.5 um to 1 um, which cut the predicted energy with the clock at fs_1v4_125 from 335 fJ to 293 fJ and so met the energy row. The lumped transient does not show the incomplete reset, and predicts 2.23 ns steady at ss_1v0_m40 and 1.24 ns at ss_1v0_125. The hand-written start with M7 and M8 of 1.5 um, simulated the same way (`make attempt-NAME` with a copy of `sizes/start/dualfoot.tcl` as the attempt's sizes, at commit 5c689f6), decides at ss_1v0_m40 in 1.23 ns steady, but takes 6.35 ns after the stop, still does not resolve steady at ss_1v0_125 and at sf_1v0_m40, and its predicted energy with the clock is 335 fJ.

After the stop the reset is complete, and the first decision is slow for another reason. Once clkd rises, the feet pull x and y to ground together, so the imbalance that the input pair integrated in weak inversion before then is mostly erased. Regeneration through the latch n devices must then grow the output difference from well under a millivolt to half the supply, many time constants at the cold corner. A wider reset device trades the steady delay against the clock-high current at fs_1v4_125 (0.886 uA of the 1 uA row) and the energy, so the variant as searched cannot meet the steady and the after-stop delay together at ss_1v0_m40.

## What the next attempt changes

The next attempt takes the clocked reset of x and y (Mrx and Mry), so that x and y start every evaluation from the same state whether the clock ran or stopped, and widens the latch n devices and the feet so that regeneration is faster, with a delay chain strong enough to drive the wider feet (attempt 3).
