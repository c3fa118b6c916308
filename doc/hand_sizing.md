# Hand sizing of comparator_conventional

The first block was sized from the delay model of the conventional dynamic latch in section 2.6 of An 8-bit successive-approximation register analog-to-digital converter operating at 125 kS/s with enhanced comparator in 180 nm CMOS technology, at the typical corner (tt, 1.2 V, 27 C). The clock-stopped current row set the p devices first, the offset row set the area of the input pair, and the delay model then set the tail and latch devices. The sizes are kept in `sizes/conventional.tcl`.

| Device | Model | W (um) | L (um) | Fingers | Set by |
|---|---|---|---|---|---|
| Mtail | nfet_01v8_lvt | 10.0 | 0.35 | 2 | integration current |
| M1, M2 | nfet_01v8_lvt | 24.0 | 0.5 | 4 | offset and initial imbalance |
| M3, M4 | nfet_01v8_lvt | 2.0 | 0.35 | 1 | regeneration against output capacitance |
| M5, M6 | pfet_01v8_lvt | 1.5 | 0.5 | 1 | clock-stopped current |
| M7, M8 | pfet_01v8_lvt | 1.5 | 0.7 | 1 | clock-stopped current, reset within the low phase |

## p devices and the clock-stopped current

With the clock stopped high after a decision, the reset device and the latch p device on the low output are both off with the full supply across them. The fast p corners at 125 C decide the row. The off and on currents per um of width were taken from `make p-leakage` at commit 2e768e0.

| L (um) | Off current at fs, 1.4 V, 125 C (uA/um) | On current at sf, 1.0 V, -40 C (uA/um) |
|---|---|---|
| 0.35 | 1.277 | 19.23 |
| 0.5 | 0.349 | 10.11 |
| 0.7 | 0.124 | 5.91 |
| 1.0 | 0.053 | 3.68 |

At the least length of 0.35 um the 1 uA row allows only 0.78 um of off p width in total, less than two devices of the kit's least width. M5 and M6 were therefore drawn at L = 0.5 um and W = 1.5 um (0.52 uA), and M7 and M8 at L = 0.7 um and W = 1.5 um (0.19 uA), which leaves 0.29 uA of the row for the n devices and for margin. The longer reset devices still recharge the 20 fF load well within the 5 ns low phase.

## Input pair

The kit's mismatch coefficient for nfet_01v8_lvt is 5.456 mV um (`sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`). With W L = 12 um2 the pair contributes sqrt(2) x 5.456 / sqrt(12) = 2.23 mV of offset sigma, which leaves room in the 4 mV row for the latch pairs.

## Delay at tt

The operating point comes from `make hand-sizing` at commit cc521f1, which runs `doc/hand_sizing_op.sp` on the netlist of the sized schematic. The block is held in the evaluation phase with both outputs at 0.85 V, where the p side starts to conduct. The output node capacitance is the AC current into `outn` at 1 MHz, and |Vthp| is the gate voltage at which M5 carries 100 nA times W/L with |Vds| at half the supply.

| Quantity | Value |
|---|---|
| Itail | 72.47 uA |
| gm1 | 538.4 uS |
| gm3 | 307.0 uS |
| gm5 | 3.65 uS |
| output node capacitance | 11.08 fF |
| CL, with the 20 fF load | 31.08 fF |
| \|Vthp\| | 0.354 V |

The integration time is

t0 = CL |Vthp| / (Itail / 2) = 31.08 fF x 0.354 V / 36.23 uA = 0.303 ns.

The initial imbalance for a 1 mV input is

dV0 = 2 |Vthp| gm1 dVin / Itail = 2 x 0.354 V x 538.4 uS x 1 mV / 72.47 uA = 5.25 mV.

The latch transconductance is gm,L = gm3 + gm5 = 310.6 uS, so

tlatch = (CL / gm,L) ln(VDD / (2 dV0)) = 100.1 ps x ln(1.2 V / 10.5 mV) = 100.1 ps x 4.74 = 0.474 ns.

The model gives t0 + tlatch = 0.78 ns, inside the 1.5 ns row and just inside the 0.8 ns stretch row at tt.

## Simulated figures

The schematic was simulated with `signoff sim signoff/comparator.toml delay --schematic` (and likewise `energy` and `leakage`), and the extracted layout with `signoff run signoff/comparator.toml`, both at commit cc521f1. The delay bench judges the third cycle of steady clocking and the first decision after the clock was stopped low for 10 us, each for inputs of both signs. A cycle that does not decide within the half period prints 5 ns and `resolved = 0`, shown here as not resolved.

| Corner | Delay, steady, schematic (ns) | Delay, steady, extracted (ns) | Delay after the stopped clock, extracted (ns) | Energy at 1.2 V, extracted (fJ) | Current with the clock low and high, extracted (nA) |
|---|---|---|---|---|---|
| tt | 0.894 | 0.879, 0.890 | 1.588, 1.719 | 163.8 | 0.02, 0.40 |
| ss_1v0_m40 | not resolved | not resolved | not resolved | 132.6 | 0.01, 0.003 |
| ss_1v0_125 | 1.551 | 1.603, 1.618 | 3.849, 4.134 | 176.1 | 1.02, 7.63 |
| ff_1v4_m40 | 0.496 | 0.522, 0.537 | 0.738, 0.824 | 149.4 | 0.02, 0.04 |
| ff_1v4_125 | 0.836 | 0.579, 0.593 | 0.909, 1.050 | 208.0 | 1.99, 237.6 |
| sf_1v0_m40 | 4.578 | not resolved | not resolved | 136.6 | 0.01, 0.004 |
| fs_1v0_m40 | not resolved | not resolved | not resolved | 138.0 | 0.01, 0.22 |
| sf_1v4_125 | 0.565 | 0.737, 0.779 | 0.994, 1.205 | 175.6 | 2.37, 3.75 |
| fs_1v4_125 | 0.735 | 0.711, 0.722 | 1.110, 1.223 | 200.9 | 0.97, 526.4 |

The two extracted delays in each cell are the two input signs. The layout decides a little later for one sign than for the other, while the schematic gives both signs the same delay. The two cross-coupling tracks of the layout run at different heights, which may leave a small systematic offset; the offset bench will measure it.

The energy and clock-stopped current rows are met at every corner after extraction. The delay row is met in steady clocking at tt, at the fast corners and at the 1.4 V skewed corners. It is missed at the cold 1.0 V corners, where the block does not resolve within the half period, as the design review expected, and at ss_1v0_125. The first decision after a stopped clock is slower than the steady one at every corner, by up to 2.5 ns at ss_1v0_125, because x and y keep rising through M3 and M4 while the clock is low. It also misses the row at tt (1.72 ns).

The model's 0.78 ns lies 12% under the extracted steady delay at tt. An earlier schematic that gave each multi-finger device as one instance with nf fingers simulated 1.39 ns at tt for the same sizes, against 0.89 ns with one instance a finger (commit 6ba1d75 against cc521f1), so the schematic writer now gives every finger its own instance, as the layout draws it.
