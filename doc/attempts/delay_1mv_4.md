# Delay row, attempt 4: the double-tail latch

## Circuit and sizes

The double-tail latch (`comparator_doubletail`, A double-tail latch-type voltage sense amplifier with 18 ps setup+hold time, ISSCC 2007). The input pair M1 and M2, under the clocked tail Mtail1, discharges fn and fp, which M3 and M4 precharge to vdd on clkd, one gate after clk. The latch starts from ground, held there in reset by M9 and M10, whose gates are fn and fp, and has its own clocked p tail Mtail2 on clkb. An inverter from each latch node drives each 20 fF output, so both outputs are high in reset and `outn` falls when inp > inn. The n device of the first clock inverter, Mcn1, makes the falling edge of clkb that turns the latch tail on.

The sizes of this attempt are hand-written in `doc/attempts/delay_1mv_4.tcl` for the delay row alone. Every p device is at L = 0.35 um, the latch tail is 28 um and the latch p pair 9 um, and the transfer devices M9 and M10 are 0.6 um, so that the latch starts soon after its tail turns on. They were reached from the plan's probe sizes (8/0.7 um input pair, 14/0.35 um latch tail, 7/0.35 um latch p pair) by schematic runs of `signoff sim` on probe netlists outside the project, each step judged on the delay at ss_1v0_m40 and fs_1v0_m40 and then at the nine corners.

| Device | Model | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| Mtail1 | nfet_01v8_lvt | 4 | 0.35 | 2 |
| M1, M2 | nfet_01v8_lvt | 8 | 0.7 | 2 |
| M3, M4 | pfet_01v8_lvt | 1 | 0.35 | 1 |
| Mtail2 | pfet_01v8_lvt | 28 | 0.35 | 6 |
| M5, M6 | pfet_01v8_lvt | 9 | 0.35 | 2 |
| M7, M8 | nfet_01v8_lvt | 1 | 0.35 | 1 |
| M9, M10 | nfet_01v8_lvt | 0.6 | 0.35 | 1 |
| Mon, Mop | nfet_01v8_lvt | 4 | 0.35 | 1 |
| Mpon, Mpop | pfet_01v8_lvt | 2 | 0.35 | 1 |
| Mcn1, Mcp1 | nfet_01v8_lvt, pfet_01v8_lvt | 4, 8 | 0.35 | 1, 2 |
| Mcn2, Mcp2 | nfet_01v8_lvt, pfet_01v8_lvt | 2, 4 | 0.35 | 1 |

## Measured figures

`make attempt-delay_1mv_4`, run on the sizes and tool of commit 301e2a0, writes the tool netlist of the sizes and runs `signoff sim` with the delay, energy and leakage benches at the nine corners on it, without wiring. The offset was run on the same netlist with `signoff sim build/attempts/delay_1mv_4/comparator.toml offset --schematic --corner tt,fs_1v0_m40 --samples 40`.

| Corner | Steady (ns) | After a 10 us stop (ns) | Energy at 1.2 V (fJ) | Clock stopped low / high (uA) |
|---|---|---|---|---|
| tt | 0.84 | 0.84 | 437.8 | 0.029 / 0.032 |
| ss_1v0_m40 | 1.52 | 1.57 | 366.9 | 0.00002 / 0.0001 |
| ss_1v0_125 | 1.42 | 1.50 | 495.2 | 0.36 / 0.33 |
| ff_1v4_m40 | 0.72 | 0.72 | 418.9 | 0.004 / 0.007 |
| ff_1v4_125 | 1.09 | 1.09 | 694.2 | 13.2 / 11.3 |
| sf_1v0_m40 | 1.25 | 1.27 | 337.0 | 0.00002 / 0.00001 |
| fs_1v0_m40 | 1.47 | 1.50 | 453.6 | 0.022 / 0.030 |
| sf_1v4_125 | 1.12 | 1.12 | 482.3 | 0.19 / 0.17 |
| fs_1v4_125 | 1.28 | 1.28 | 808.1 | 23.3 / 19.5 |

Both signs give the same delay at every corner. The best figure at the binding corner, ss_1v0_m40, is 1.52 ns steady and 1.57 ns after the stop, 0.07 ns over the row, and every other corner meets it. This is the first sizing of the project that decides within the half period at every corner. The offset sigma over 40 samples is 8.15 mV at tt, and at fs_1v0_m40 it is at least 39.9 mV, because 22 of the 40 samples find no trip point within ±50 mV. The energy row fails at every corner (337.0 fJ to 808.1 fJ) and the clock-stopped current at ff_1v4_125 and fs_1v4_125 (23.3 uA with the clock low at fs_1v4_125).

## Trade-off

The search was run from both ends of the edge with the lumped transient of Sizing core, on the tool of commit 301e2a0. From the hand-written start of the double-tail, `tclsh sizer/searchsizer.tcl size -topology doubletail -start sizes/start/doubletail.tcl -budget 200` evaluated 200 candidates and wrote `sizes/doubletail.tcl`. From the sizes of this attempt, `tclsh sizer/searchsizer.tcl size -topology doubletail -start doc/attempts/delay_1mv_4.tcl -budget 80` evaluated 80. The sizes file of the second search is not kept, and `sizes/doubletail.tcl` is that of the first (commit 301eb46); without `-out` the size verb writes `sizes/doubletail.tcl`, so a run of the second search again needs `-out` with a file of its own. The size verb writes each search's history to `build/search/doubletail/history.txt`, and the second search's was kept as `build/runs/history_from_attempt4.txt`, which the candidate verb read below. Neither history is committed in full: `tests/cases/doubletail_history_full.txt` holds the first two candidates of the second. The first search met the noise row by the model after its first round and then held it. The second met no row, and neither traded a met row for the delay row, because a candidate with more rows unmet always ranks lower. `tclsh sizer/searchsizer.tcl tradeoff` wrote the candidates of each history that no other candidate beats in all three of the delay at ss_1v0_m40, the offset sigma at fs_1v0_m40 and the clock-stopped current at fs_1v4_125. The tables below are those candidates as predicted, copied from the trade-off verb's output without its move column and the corner of the energy, with the figures of the searches' starts for reference. Sizes are W/L in um and name only what differs from the search's start.

From the hand-written start (4 of 200 candidates on the edge):

| Candidate | Sizes that differ from the start | Delay at ss_1v0_m40 (ns) | Offset sigma at fs_1v0_m40 (mV) | Stopped current at fs_1v4_125 (uA) | Worst energy (fJ) |
|---|---|---|---|---|---|
| 1 (start) | none | not resolved | 9.12 | 0.758 | 248.0 |
| 96 | M1 M2 8/1, M9 M10 0.63/0.35, Mcn1 1.5/0.35, Mcp1 3/1 | not resolved | 5.46 | 0.768 | 267.5 |
| 59 | M1 M2 8/1, M9 M10 0.63/0.35 | not resolved | 5.52 | 0.758 | 253.3 |
| 92 | M1 M2 8/1, M5 M6 1.5/0.7, Mcn1 1.5/0.35, Mcp1 3/1 | not resolved | 6.26 | 0.499 | 272.3 |
| 55 | M1 M2 8/1, M5 M6 1.5/0.7 | not resolved | 6.28 | 0.488 | 261.5 |

From the sizes of this attempt (19 of 80 candidates on the edge, of which these six span it):

| Candidate | Sizes that differ from this attempt | Delay at ss_1v0_m40 (ns) | Offset sigma at fs_1v0_m40 (mV) | Stopped current at fs_1v4_125 (uA) | Worst energy (fJ) |
|---|---|---|---|---|---|
| 1 (this attempt) | none | 1.87 | 123.7 | 22.75 | 784.2 |
| 24 | Mon Mop 2.67/0.35 | 1.82 | 126.6 | 22.75 | 765.0 |
| 43 | Mboost 2/1, boost taken | 1.84 | 97.3 | 22.75 | 789.1 |
| 13 | Mtail2 18.68/0.35 | 1.96 | 118.9 | 18.87 | 777.1 |
| 74 | Mtail2 28/0.5, Mcn1 4/0.5, Mcp1 8/0.5 | 2.08 | 103.0 | 13.27 | 819.3 |
| 60 | Mtail2 28/0.5, M5 M6 9/0.5 | 2.85 | 79.8 | 12.93 | 805.5 |
| 42 | series_p taken | 4.06 | 35.8 | 11.57 | 852.9 |

Four points of the edge were measured on their schematics. Candidates 42 and 60 were written by `tclsh sizer/searchsizer.tcl candidate` into `doc/attempts/delay_1mv_4_edge_42.tcl` and `doc/attempts/delay_1mv_4_edge_60.tcl` and run by `make attempt-delay_1mv_4_edge_42` and `make attempt-delay_1mv_4_edge_60`, and their offset by `signoff sim build/attempts/NAME/comparator.toml offset --schematic --corner fs_1v0_m40 --samples 40`. The two ends are this attempt and `sizes/doubletail.tcl` in `make study` at commit 301eb46 (Sizing study).

| Sizes | Delay at ss_1v0_m40, steady / after the stop (ns) | Offset sigma at fs_1v0_m40 (mV) | Stopped current at fs_1v4_125 (uA) | Worst energy (fJ) |
|---|---|---|---|---|
| this attempt | 1.52 / 1.57 | at least 39.9 | 23.3 | 808.1 |
| candidate 60 | 2.64 / 2.71 | 29.7 | 13.2 | 754.6 |
| candidate 42 | 2.85 / 3.87 | 26.4 | 6.33 | 882.1 |
| `sizes/doubletail.tcl` | not resolved | 6.72 | 0.972 | 260.7 |

Along the measured edge, each halving of the stopped current costs about a nanosecond at ss_1v0_m40, and the offset sigma falls by less than a factor of two until the latch no longer decides there. No point of either search, and no measured point, decides at ss_1v0_m40 within 2 ns with less than 10 uA of stopped current.

## Analysis

Three facts of the kit at the cold 1.0 V corners set the edge.

The first stage cannot build gain in the time the row allows. With the input common mode at 0.5 V and Vth of about 0.6 V at ss and fs, -40 C, the input pair is in weak inversion, and its gm over its own drain capacitance is at most about 2.9 per ns (nfet_01v8_lvt at L = 1 um). The gain from the input to fn - fp therefore grows by about 3 a nanosecond, whatever the width, and fn falls by only about 0.1 V a nanosecond. In a probe of the start's sizes at ss_1v0_m40 (the delay deck with node voltages printed, outside the project), fn had fallen by 0.13 V 2 ns after the edge.

The latch starts when its p tail overpowers M9 and M10. To meet 1.5 ns at ss_1v0_m40 the latch must start within a few hundred picoseconds of the edge, before the first stage has any gain, so the latch pairs' mismatch reaches the input almost undivided. At fs_1v0_m40, where the p devices are fast and the n input pair slow, the latch starts earlier still, and more than half of the mismatch samples of this attempt keep one decision over the whole ±50 mV ramp.

The latch must then cross the region in which vdd is below Vthn + |Vthp|, and only short, wide p devices regenerate there in time. pfet_01v8_lvt at L = 0.35 um conducts only about 25 times at ss_1v0_m40 what it leaks at fs_1v4_125 (1.28 uA per um), so the 28 um latch tail of this attempt alone leaks about 22 uA with the clock stopped low, against the 1 uA row. Its gate on clkb is about 10 um2, and the off current of the short p devices flows through much of each cycle at the hot corners, which together lift the energy to 694 fJ at ff_1v4_125 and 808 fJ at fs_1v4_125. A latch tail within the 1 uA row is about 0.8 um at L = 0.35 um, or 19 um at L = 1 um, whose 19 um2 of gate on clkb costs about 230 fJ at 1.2 V by itself.

The sizes of the searched double-tail (`sizes/doubletail.tcl`) sit at the other end of the edge. They meet the energy and clock-stopped current rows, and their latch, held to a 1.5/0.5 um p pair by the stopped current, does not decide within 5 ns at ss_1v0_m40.

## What the next attempt changes

A fifth attempt must give the first stage gain within a few hundred picoseconds at ss and fs, -40 C, so that a slow latch start costs no delay. The boosted first stage, whose common source is kicked below ground by a MOS capacitor on clkb, is an option of the topology (`boost`), but an n device used as a capacitor couples only the part of the clkb swing above its threshold, about 0.4 V of 1.0 V at ss and -40 C, while the clocked tail pulls the source back to ground. In schematic probes outside the project with a 4/1 um capacitor, the common source went no lower than -0.03 V at ss_1v0_m40. A linear capacitor, or a first stage whose tail is a capacitor rather than a switch to ground, is the next circuit to try.
