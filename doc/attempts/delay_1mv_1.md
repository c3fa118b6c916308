# Delay row, attempt 1: the conventional latch as searched

## Circuit and sizes

The conventional dynamic latch (`comparator_conventional`), with the sizes that `tclsh sizer/searchsizer.tcl size -topology conventional -start sizes/start/conventional.tcl -budget 400` wrote at commit 5c689f6. A copy of the sizes is in `doc/attempts/delay_1mv_1.tcl`.

| Device | Model | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| Mtail | nfet_01v8_lvt | 15.0 | 0.35 | 4 |
| M1, M2 | nfet_01v8_lvt | 24.0 | 0.7 | 4 |
| M3, M4 | nfet_01v8_lvt | 1.33 | 0.35 | 1 |
| M5, M6 | pfet_01v8_lvt | 1.5 | 0.5 | 1 |
| M7, M8 | pfet_01v8_lvt | 1.5 | 0.7 | 1 |

Neither option is taken (`series_p 0`, `reset_xy 0`). From the hand-written start the search made three moves (tail wider, input pair longer, latch n devices narrower) in 81 candidates. The neighbours two steps away were then tried, none was better, and the search stopped after 97 candidates. The lengths of the input pair up to 2 um, the clocked reset of x and y and two p devices in series were all among the neighbours that it evaluated.

## Measured figures

`signoff run signoff/comparator.toml` at commit 5c689f6, on the extracted layout.

| Corner | Steady (ns) | After a 10 us stop (ns) |
|---|---|---|
| tt | 1.56 | 1.83 |
| ss_1v0_m40 | not resolved | not resolved |
| ss_1v0_125 | 1.40 | 4.15 |
| sf_1v0_m40 | not resolved | not resolved |
| fs_1v0_m40 | not resolved | not resolved |
| sf_1v4_125 | not resolved for the negative sign, 1.61 for the positive | 1.52 |

The other three corners meet the row. The best figure at the binding corner, ss_1v0_m40, is no decision within the 5 ns of the clock's high phase, for either sign, steady or after the stop.

## Analysis

At ss_1v0_m40 the input common mode of 0.5 V is below the threshold of the input pair, so the pair integrates in weak inversion. The operating-point tables of commit 5c689f6 (`make tables-signoff`, read with `searchsizer::optable::vth` at 0.5 V across the device) give 0.53 V for nfet_01v8_lvt at L = 0.7 um and 0.60 V for pfet_01v8_lvt at L = 0.5 um at this corner. The delay deck that `signoff` wrote for this corner in that run, cut to 31 ns and run with `ngspice -b` with `meas tran ... find v(node) at=T` lines added, shows x and y reset only to 0.32 V and both outputs falling at about 35 mV per ns after the third clock edge (from 1.01 V at 25.5 ns to 0.86 V at 30 ns). The latch p devices join only after the outputs have fallen by \|Vthp\|, 0.60 V, which at that rate takes about 17 ns. Each output carries about 30 fF in the sizing model (the 20 fF load, the latch devices and 3 fF of wiring), so the measured fall is about 1 uA on each side, some 0.04 uA per um of the 24 um input device. A fall of 0.60 V within 1.5 ns needs about 12 uA on each side, which at that current density is some 300 um of input pair on each side, whose own drain capacitance on x and y slows the integration again. No width of the conventional stack reaches the row at this corner, and the search found none.

At ss_1v0_125 the steady decision meets the row (1.40 ns) but the first decision after the stop takes 4.15 ns, because the stopped clock lets x and y charge up through M3 and M4 towards vdd - Vthn. The same kind of probe shows x and y at 0.73 V just before the clock edge after the stop, against 0.18 V and 0.32 V before the steady edge, and the outputs at 1.00 V against 0.88 V. The input pair must discharge x and y by the difference before the outputs fall. At tt the same effect makes 1.83 ns.

At sf_1v4_125 the extracted layout decides outp high for both signs of a 1 mV input. The same deck with the input set to 2 mV resolves both signs (0.95 ns and 1.04 ns), so the imbalance of the layout, together with the memory of the two earlier decisions, lies between 1 mV and 2 mV at this corner. The schematic is symmetric and does not show it. This belongs to the systematic offset row, whose bench is not built, and to the common-centroid layout of the chosen topology.

## What the next attempt changes

The next attempt changes the topology. The dual-foot variant lets the latch n devices start regenerating on x and y before the outputs have fallen by \|Vthp\|, which removes the 18 ns wait at the cold corners (attempt 2).
