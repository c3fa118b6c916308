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

The operating point comes from `make hand-sizing` at commit 24c5a4d, which runs `doc/hand_sizing_op.sp` on the netlist of the sized schematic. The block is held in the evaluation phase with both outputs at 0.85 V, where the p side starts to conduct. The output node capacitance is the AC current into `outn` at 1 MHz, and |Vthp| is the gate voltage at which M5 carries 100 nA times W/L with |Vds| at half the supply.

| Quantity | Value |
|---|---|
| Itail | 72.47 uA |
| gm1 | 538.4 uS |
| gm3 | 307.0 uS |
| gm5 | 3.65 uS |
| output node capacitance | 10.83 fF |
| CL, with the 20 fF load | 30.83 fF |
| \|Vthp\| | 0.354 V |

The integration time is

t0 = CL |Vthp| / (Itail / 2) = 30.83 fF x 0.354 V / 36.23 uA = 0.301 ns.

The initial imbalance for a 1 mV input is

dV0 = 2 |Vthp| gm1 dVin / Itail = 2 x 0.354 V x 538.4 uS x 1 mV / 72.47 uA = 5.25 mV.

The latch transconductance is gm,L = gm3 + gm5 = 310.6 uS, so

tlatch = (CL / gm,L) ln(VDD / (2 dV0)) = 99.3 ps x ln(1.2 V / 10.5 mV) = 99.3 ps x 4.74 = 0.470 ns.

The model gives t0 + tlatch = 0.77 ns, inside the 1.5 ns row and close to the 0.8 ns stretch row at tt.

## Simulated figures of the schematic

`signoff sim signoff/comparator.toml delay --schematic` (and likewise `energy` and `leakage`) was run on the schematic at commit 6ba1d75, whose sizes equal the table above. The delay bench judges a steady cycle and the first decision after the clock was stopped low for 10 us.

| Corner | Delay, steady (ns) | Delay, after the stopped clock (ns) | Energy at 1.2 V (fJ) | Current, clock low (nA) | Current, clock high (nA) |
|---|---|---|---|---|---|
| tt | 1.387 | 1.498 | 147.9 | 0.014 | 0.403 |
| ss_1v0_m40 | not resolved | not resolved | 122.3 | 0.006 | 0.004 |
| ss_1v0_125 | 1.820 | 3.535 | 167.2 | 1.02 | 7.63 |
| ff_1v4_m40 | 0.698 | 0.716 | 136.7 | 0.009 | 0.044 |
| ff_1v4_125 | 0.884 | 0.989 | 186.9 | 1.96 | 237.5 |
| sf_1v0_m40 | 3.123 | not resolved | 129.2 | 0.006 | 0.004 |
| fs_1v0_m40 | not resolved | not resolved | 127.1 | 0.006 | 0.220 |
| sf_1v4_125 | 0.780 | 0.973 | 170.8 | 2.32 | 3.76 |
| fs_1v4_125 | 1.059 | 1.063 | 180.2 | 0.96 | 525.8 |

A corner that is not resolved prints the half period (5 ns) with `resolved = 0`.

The simulated steady delay at tt is 1.8 times the model's. The model leaves out the charge of x, y and the tail node, which must fall before the outputs do, and the degeneration of M3 and M4 by the input pair, both of which the sizing tool's model adds. At the cold 1.0 V corners the block does not resolve within the half period, as the design review expected. The first decision after a stopped clock is slower than the steady one at every corner, by up to 1.7 ns at ss_1v0_125, because x and y keep rising through M3 and M4 while the clock is low.
