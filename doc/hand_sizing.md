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

The energy and clock-stopped current rows are met at every corner after extraction. With the delay bench's earlier time step, the delay row appeared met in steady clocking at tt, at the fast corners and at the 1.4 V skewed corners. It is missed at the cold 1.0 V corners, where the block does not resolve within the half period, as the design review expected, and at ss_1v0_125. The first decision after a stopped clock is slower than the steady one at every corner, by up to 2.5 ns at ss_1v0_125, because x and y keep rising through M3 and M4 while the clock is low. It also misses the row at tt (1.72 ns).

The steady delays in this table were taken with the delay bench's own time step, which leaves a false imbalance on the latch at the judged clock edge (see Finger forms and the steady delay, below). With a step of at most 100 ps the extracted steady delay at tt is 1.419 ns and 1.508 ns for the two signs, so it misses the 1.5 ns row for one sign, and the model's 0.78 ns lies 45% under the faster sign. The delays after the stopped clock do not change.

## Finger forms and the steady delay

The schematic writer first gave each multi-finger device as one xschem instance with nf fingers (commit 6ba1d75) and then as one instance a finger (commit cc521f1). With the same sizes, the steady delay of the schematic at tt was 1.39 ns in the first form and 0.89 ns in the second. Only 28 ps of the difference comes from the devices. The rest comes from the delay bench's time step, which leaves a false imbalance on the latch at the judged clock edge, and that imbalance changes with every change of the netlist.

### One device in three forms

The deck `doc/finger_study.sp` draws M1 (nfet_01v8_lvt, W = 24 um, L = 0.5 um) three ways: one instance with nf = 4, four instances of W = 6 um with nf = 1, both with the xschem symbol's diffusion formulas, and the four devices that Magic extracts from the layout. The figures below come from that deck at tt, 1.2 V and 27 C, run with `ngspice -b` in a run folder of its own with the kit's spinit as `.spiceinit`, on commit c3a84b0 with the working tree's deck. Each capacitance is the imaginary part of the AC current into the driven terminal at 1 MHz, with the drain at 0.6 V and the source at 0.

| Figure | One instance, nf = 4 | Four instances, nf = 1 | As extracted |
|---|---|---|---|
| Drain current at Vgs = Vds = 0.6 V (uA) | 74.06 | 74.06 | 74.35 |
| Gate capacitance, gate at 0.6 V (fF) | 69.95 | 69.95 | 70.13 |
| Drain capacitance, gate at 0.6 V (fF) | 12.31 | 16.39 | 14.35 |
| Source capacitance, gate at 0.6 V (fF) | 49.67 | 52.18 | 47.62 |
| Gate capacitance, gate at 0 (fF) | 34.81 | 34.81 | 34.81 |
| Drain capacitance, gate at 0 (fF) | 12.00 | 16.09 | 14.05 |
| Source capacitance, gate at 0 (fF) | 19.71 | 22.21 | 17.20 |
| Fall of 20 fF from 1.2 V to 0.6 V after a gate step to 0.6 V (ps) | 354.9 | 384.6 | 368.2 |

The kit's spinit and the sign-off runs both set `ngbehavior=hsa`, so ngspice selects the model card by the finger width W/nf. All three forms take the same card (W from 5 um to 7 um, L from 0.5 um to 1 um) and the same effective finger width of 5.948 um. The model's sheet resistance, 89.1 nf/W + 443.5 ohm, is 458.35 ohm both for W = 24 um with nf = 4 and for W = 6 um with nf = 1, and the squares (0.29/W) scale with the total width, so the series resistance is the same in both forms. The width terms of delvto scale the corner's Vth shift, which is zero at tt. At the other corners the nf = 4 instance takes them at its total width of 24 um instead of 6 um, which makes the shift 2.4% smaller, under 1 mV at every corner. The extracted devices carry no nrd and nrs, so the kit's default of 0.14/W applies to them, which explains their 0.4% more current. The four-finger instance has the least drain capacitance and discharges the load fastest, so the device alone would make the first schematic faster, not slower.

### The latch

The latch runs use the delay deck at tt that `signoff run signoff/comparator.toml` wrote on commit 47264c7, run with `ngspice -b` with its cells file replaced by the netlist of each row. The deck's `tran 1n 10.045u` allows steps of up to 1 ns, and its stepping pulses force short steps only from the judged clock edge on, so the 5 ns reset phase before that edge is taken in 17 or 18 steps of up to 1 ns. The last two columns add a maximum step of 10 ps to the `tran` line. Each imbalance is taken at the start of the judged clock edge (25 ns), at the end of the reset phase, in the instance with the positive input. The schematic rows give both signs the same delay.

| Netlist | Steady delay (ns) | outn - outp at the edge (mV) | x - y at the edge (mV) | Steady delay, 10 ps step (ns) | outn - outp at the edge, 10 ps step (mV) |
|---|---|---|---|---|---|
| Schematic of commit 6ba1d75, nf instances | 1.387 | -4.9 | 6.1 | 1.431 | -0.4 |
| Schematic of commit cc521f1, one instance a finger | 0.894 | -32.6 | -34.7 | 1.403 | -1.1 |
| Commit 6ba1d75 with Mtail as two instances | 1.422 | -4.7 | 7.6 | 1.432 | -0.4 |
| Commit 6ba1d75 with M1 and M2 as four instances each | 1.059 | -16.0 | -11.4 | 1.403 | -1.1 |
| Commit 6ba1d75 with the drain diffusion of four instances on M1 and M2 | 1.176 | -10.2 | -2.9 | | |
| Commit 6ba1d75 with the source diffusion of four instances on M1 and M2 | 1.375 | -5.3 | 6.1 | | |
| Commit 6ba1d75 with the drains of M1 and M2 on three diffusions, as drawn | 1.274 | -6.8 | 1.3 | | |
| Extracted layout, positive sign | 0.879 | -16.4 | -103.2 | 1.420 | -1.7 |
| Extracted layout, negative sign | 0.890 | | | 1.510 | |

While the clock is low, x and y are still charging through M3 and M4, and the outputs are held only through the reset devices. With steps of up to 1 ns through this phase, the transient leaves errors of tens of mV on the outputs and on x and y at the judged edge. In the one-instance-a-finger schematic, outp stands 6.5 mV above the supply at the edge, where the run with a 10 ps step has it 12.9 mV below, and the false imbalance of 33 mV on the outputs favours the decision that the 1 mV input asks for, so the decision finishes in 0.89 ns. Every change to the diffusion of x, y or the tail node moves this error, and not in proportion: M1 and M2 as fingers give 1.06 ns, Mtail as fingers 1.42 ns, and both 0.89 ns. With a maximum step of 10 ps the schematic rows lie between 1.403 ns and 1.432 ns and the imbalance at the edge is under 1.2 mV. A maximum step of 100 ps, a relative tolerance of 1e-5, or the deck's stepping pulses started at 20 ns instead of 25 ns each give the same delays within 4 ps. The delay after the stopped clock does not depend on the step (1.498 ns and 1.510 ns for the two schematics), because ten microseconds of stopped clock leave the latch settled.

The finger form itself moves the steady delay at tt by 28 ps. Nearly all of it comes from M1 and M2, whose four one-finger instances add 4 fF to x and to y, so the reset phase leaves x and y lower (0.579 V against 0.589 V at the edge) and the integration has less charge to remove. The memory of the previous decision is of the same order. With the two earlier decisions of the opposite sign and a 10 ps step, the two schematics give 1.455 ns and 1.487 ns, 24 ps and 84 ps more than with decisions of the same sign. The delay bench must therefore step the reset phase before the judged edge as finely as the edge itself.

The extracted layout was run the same way at every corner, with a maximum step of 100 ps. The two figures in each cell are the two input signs.

| Corner | Steady delay, bench's step (ns) | Steady delay, 100 ps step (ns) | Delay after the stopped clock (ns) |
|---|---|---|---|
| tt | 0.879, 0.890 | 1.419, 1.508 | 1.588, 1.719 |
| ss_1v0_m40 | not resolved | not resolved | not resolved |
| ss_1v0_125 | 1.603, 1.618 | 1.747, 1.767 | 3.849, 4.134 |
| ff_1v4_m40 | 0.522, 0.537 | 0.728, 0.813 | 0.738, 0.824 |
| ff_1v4_125 | 0.579, 0.593 | 0.883, 1.010 | 0.909, 1.050 |
| sf_1v0_m40 | not resolved | not resolved | not resolved |
| fs_1v0_m40 | not resolved | not resolved | not resolved |
| sf_1v4_125 | 0.737, 0.779 | 0.904, 1.017 | 0.994, 1.205 |
| fs_1v4_125 | 0.711, 0.722 | 1.054, 1.159 | 1.110, 1.223 |

### Diffusion geometry of the layout

Magic extracts each finger as a device of its own and splits every diffusion between two gates into halves, one for each finger. Every diffusion of the input pair and the tail device is 0.29 um wide and as high as the finger, so it carries an area of 0.29 Wf and a perimeter of 2 (Wf + 0.29) for a finger width Wf, whether it is shared or not. The layout places the drains of M1 and M2 on the two end diffusions and every second one between them, and the tail node of Mtail on the middle diffusion and every second one from it. The extraction that `signoff run signoff/comparator.toml` made on commit 47264c7 gives the totals below, against the two forms of the schematic writer.

| Device and terminal | Diffusions | Extracted area (um2) | Extracted perimeter (um) | nf instance, symbol formulas (um2, um) | One instance a finger (um2, um) |
|---|---|---|---|---|---|
| M1 drain (x) | 3 of 5 | 5.22 | 37.74 | 3.48, 25.16 | 6.96, 50.32 |
| M1 source (tail) | 2 of 5 | 3.48 | 25.16 | 5.22, 37.74 | 6.96, 50.32 |
| Mtail drain (tail) | 1 of 3 | 1.45 | 10.58 | 1.45, 10.58 | 2.90, 21.16 |
| Mtail source (vss) | 2 of 3 | 2.90 | 21.16 | 2.90, 21.16 | 2.90, 21.16 |

A terminal on n of the nf + 1 diffusions therefore has AD = 0.29 n W/nf and PD = 2 n (W/nf + 0.29). One instance a finger with the symbol's formulas counts 2 nf diffusions where the layout draws nf + 1, and for an even nf the symbol's formulas put the drain of an nf instance on the fewer diffusions, where the input pair's layout puts it on the more. Note that the kit's model cards set permod = 1, so ngspice subtracts nf times the effective finger width from PD and PS and counts the gate edges apart. The perimeter that remains for a shared diffusion is then small.
