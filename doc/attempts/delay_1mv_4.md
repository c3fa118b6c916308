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

`make attempt-delay_1mv_4` at commit 9fe6f03 writes the tool netlist of the sizes and runs `signoff sim` with the delay, energy and leakage benches at the nine corners on it, without wiring. The offset was run on the same netlist with `signoff sim build/attempts/delay_1mv_4/comparator.toml offset --schematic --corner tt,fs_1v0_m40 --samples 40`.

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

@TRADEOFF@

## Analysis

Three facts of the kit at the cold 1.0 V corners set the edge.

The first stage cannot build gain in the time the row allows. With the input common mode at 0.5 V and Vth of about 0.6 V at ss and fs, -40 C, the input pair is in weak inversion, and its gm over its own drain capacitance is at most about 2.9 per ns (nfet_01v8_lvt at L = 1 um). The gain from the input to fn - fp therefore grows by about 3 a nanosecond, whatever the width, and fn falls by only about 0.1 V a nanosecond. In a probe of the start's sizes at ss_1v0_m40 (the delay deck with node voltages printed, outside the project), fn had fallen by 0.13 V 2 ns after the edge.

The latch starts when its p tail overpowers M9 and M10. To meet 1.5 ns at ss_1v0_m40 the latch must start within a few hundred picoseconds of the edge, before the first stage has any gain, so the latch pairs' mismatch reaches the input almost undivided. At fs_1v0_m40, where the p devices are fast and the n input pair slow, the latch starts earlier still, and more than half of the mismatch samples of this attempt keep one decision over the whole ±50 mV ramp.

The latch must then cross the region in which vdd is below Vthn + |Vthp|, and only short, wide p devices regenerate there in time. pfet_01v8_lvt at L = 0.35 um conducts only about 25 times at ss_1v0_m40 what it leaks at fs_1v4_125 (1.28 uA per um), so the 28 um latch tail of this attempt alone leaks about 22 uA with the clock stopped low, against the 1 uA row. Its gate on clkb is about 10 um2, and the off current of the short p devices flows through much of each cycle at the hot corners, which together lift the energy to 694 fJ at ff_1v4_125 and 808 fJ at fs_1v4_125. A latch tail within the 1 uA row is about 0.8 um at L = 0.35 um, or 19 um at L = 1 um, whose 19 um2 of gate on clkb costs about 230 fJ at 1.2 V by itself.

The sizes of the searched double-tail (`sizes/doubletail.tcl`) sit at the other end of the edge. They meet the energy and clock-stopped current rows, and their latch, held to a 1.5/0.5 um p pair by the stopped current, does not decide within 5 ns at ss_1v0_m40.

## What the next attempt changes

A fifth attempt must give the first stage gain within a few hundred picoseconds at ss and fs, -40 C, so that a slow latch start costs no delay. The boosted first stage, whose common source is kicked below ground by a MOS capacitor on clkb, is an option of the topology (`boost`), but an n device used as a capacitor couples only the part of the clkb swing above its threshold, about 0.4 V of 1.0 V at ss and -40 C, while the clocked tail pulls the source back to ground. In schematic probes outside the project with a 4/1 um capacitor, the common source went no lower than -0.03 V at ss_1v0_m40. A linear capacitor, or a first stage whose tail is a capacitor rather than a switch to ground, is the next circuit to try.
