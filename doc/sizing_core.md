# Sizing core

The sizing core of searchsizer predicts the figures of a sized comparator at every corner of the limits file from tables of the kit's devices, and searches for sizes that meet the binding rows. It is the Tcl package under `sizer/`, run as `tclsh sizer/searchsizer.tcl` with the verbs `tables`, `predict`, `size`, `tradeoff`, `evaluate`, `schematic`, `netlist` and `compare`. This note describes the tables, the model of the three topologies and the search. The agreement of the model with the benches is given in Model agreement and in the Sizing study.

## Specification

The corners and rows are read from `signoff/comparator.limits.toml`, the one copy of the numbers. A missing key, a garbled line, an unknown process, a kit other than `sky130` or a missing file stops the tool with the file and line. The energy row is judged at the supply that its `at` key names (1.2 V), with the process and temperature of each corner.

## Operating-point tables

`tclsh sizer/searchsizer.tcl tables` runs one ngspice deck for each device model, process (tt, ss, ff, sf, fs) and temperature (-40, 27, 125 C), 45 in all, with `libs.tech/combined/sky130.lib.spice`. Each run has a folder of its own under `build/optables/KEY/`, where KEY is the md5 checksum of the kit's model files, and at most `nproc` runs go at once, each with one thread. A run is taken again only when its folder lacks the deck that would be written now, a data file or the deck's last line, or when ngspice reported an error. Each run is made in a staging folder beside its table, named after the builder's process, and renamed into the table's place only when it is complete, so that a reader never finds a table half written, and two builds started together, which may both run a deck, end with the one complete table. `make test` builds only the nine pairs of process and temperature that the corners of the limits file need.

| Model | Lengths (um) |
|---|---|
| nfet_01v8_lvt | 0.35, 0.5, 0.7, 1.0, 2.0 |
| pfet_01v8_lvt | 0.35, 0.5, 0.7, 1.0 |
| nfet_01v8 | 0.35, 0.5, 1.0 |

| Table | Sweep | Device |
|---|---|---|
| id, gm, gds per um of width | Vgs from 0 to 1.4 V in 25 mV steps, Vds from 0 to 1.4 V in 50 mV steps, Vsb of 0 to 1.2 V in 0.2 V steps | one finger of 2 um with the kit's 0.29 um diffusions |
| terminal capacitances of gate, drain and source | Vgs and Vds of 0, 0.35, 0.7, 1.05 and 1.4 V, Vsb of 0 and 0.5 V, AC at 1 MHz | one finger of 2 um without diffusion, with 2 um2 of junction area only, and with 8 um of junction perimeter only |
| off current per um | Vds from 0 to 1.4 V in 0.1 V steps, gate, source and bulk at 0 | fingers of 0.42, 0.75, 1, 1.5, 2, 3, 5, 7 and 10 um |

All values are magnitudes, so the p device is swept with negative voltages and read as the n device is. Currents and transconductances are interpolated on a log scale where all neighbouring points are positive, because below threshold they change by decades across the grid. A query more than 50 mV outside the grid, or at a length that has no table, is an error.

The capacitance runs split each terminal's capacitance into a part per um of width and junction parts per um2 of area and per um of perimeter. The models then add the junctions of each terminal as Magic extracts the layout: a device of nf fingers has nf + 1 diffusions, an end diffusion belongs to its finger whole, and an inner one is split in halves. The schematic writer gives each finger's instance the same junction area and perimeter, so that the schematic and the extracted layout count a shared diffusion once. With `series_p`, a p device and its series partner are each a cell of the kit's generator, as the layout script draws a device, so the node between them has diffusions of both devices and both are counted, by the writer and by the lumped transient alike. Magic's extraction of such a pair, with one and with two fingers, is kept in `tests/fixtures/series_p_extracted.spice`. The layout script itself does not draw `series_p` yet, and a layout that shared one diffusion between the two devices would have less junction on that node.

The off current has its own table against the finger width, because it changes with the width far more than per-um scaling allows. At fs, 1.4 V and 125 C, pfet_01v8_lvt with L = 0.5 um leaks 0.349 uA per um as a 1 um finger (`make p-leakage`, commit 2e768e0) and 0.219 uA per um as a 2 um finger (`tclsh sizer/searchsizer.tcl tables`, commit c3a84b0). The width of 0.55 um is not tabulated, because the kit's card for pfet_01v8_lvt at that width and L = 1 um has a negative pclm at ff and -40 C, which stops the whole run.

The threshold is the gate-source voltage at which the drain current reaches 100 nA times W/L, at the latch's Vds of half the supply. A device that carries this current at zero gate drive, as pfet_01v8_lvt at L = 0.35 um does at fs and 125 C, has no threshold, and the lookup stops with an error instead of returning a negative value. Pelgrom coefficients are read from `sw_mm_vth0_*` in the kit's `models_global.spice`.

## Lumped transient of the latch

Every topology is predicted by one model, a transient of the sized circuit in which every device current comes from the tables (`sizer/transient.tcl`). The circuit is built from the topology's drawn devices with their options, so the p devices in series, the clocked reset of x and y and the foot delay chain need no model of their own.

| Part | Model |
|---|---|
| Device current | id per um at the device's Vgs, Vds and Vsb, times the width, with drain and source exchanged when Vds is negative and the bias clamped into the grid. Below 0.2 V of Vgs the current is scaled towards the off-current table at the device's finger width |
| Node capacitance | The gate, drain and source capacitance of every device terminal on the node, at half the supply on every terminal, with the junction area and perimeter of each finger as Magic extracts them, plus 3 fF of wiring on every node and the 20 fF load on each output |
| Coupling | Gate-drain capacitance between two nodes, and the overlap of every device whose gate is on clk, clkb or clkd into the nodes that the edge kicks, each as a current from the other node's slope in the previous step |
| Step | Each node is updated implicitly against its own conductance (gds at a drain, gm + gds at a source), which keeps stiff nodes stable. A step moves no node by more than 10 mV, is at most 5 ps across a clock edge, 50 ps otherwise and 200 ns while the clock is stopped |
| Clock | Edges of 50 ps, as in the benches |

The model runs the sequences of the benches.

| Figure | Sequence |
|---|---|
| Steady delay | Two decisions of a 1 mV input from the reset state, and the third, whose clock rises at 25 ns, is judged. The delay is the time from the clock's crossing of half the supply to the output difference reaching half the supply with the sign of the input |
| Delay after a stop | The clock is then stopped low for 10 us and the next decision is judged the same way |
| Unresolved | A judged evaluation that starts with the outputs still apart by half the supply, reaches no decision within 5 ns, or decides with the wrong sign, is `unresolved`. A late delay is then taken with the clock held high for up to 20 ns, which only the search uses |
| Integration gain | The judged evaluation is taken again from the same state with both input signs, so that the memory of the earlier decisions cancels. The gain is the difference of (outp - outn) + (y - x) per volt of input, read when the outputs' common mode has fallen by \|Vthp\| in the conventional latch and when clkd crosses half the supply in the variant, because the latch n devices see that sum between their gate-source voltages |
| Offset sigma | sqrt(sigma1^2 + (sigma3 / A)^2 + (sigma5 / A)^2), where A is the integration gain and each pair's sigma is sqrt(2) Avt / sqrt(W L) with the kit's Pelgrom coefficient |
| Noise | sqrt(4 k T gamma / (gm1 t) + 2 k T / (CL A^2)), with gamma = 1, gm1 at half the supply and t the integration time |
| Energy | One decision of warm-up and two of alternating sign at 1.2 V, with the corner's process and temperature. The supply energy is the charge drawn from vdd over the two decisions times vdd, halved. The clock energy is vdd times the charge that the clock input delivers on its rising edge and through the high phase. It integrates each clocked gate's tabulated capacitance over the clock swing, at the node levels of the edge and of the high phase, adds the overlap charge of drain and source, and adds 0.292 fF of wiring per um of clocked gate width, the clk capacitance of the extracted layout at commit 5c689f6 over its 18 um of clocked gates |
| Clock-stopped current | As the leakage bench takes it, the clock low for 5 us from the reset state and then high for 5 us after one decision of 10 mV, each current being the charge drawn over the last 500 ns of its state |

### Double-tail latch

The double-tail latch runs through the same transient, from its own devices and nets (fn, fp, tail1, tail2, latchp, latchn, clkb and clkd as nodes, fn and fp starting at the supply). The delay, energy and clock-stopped current are taken by the sequences above. Its integration and offset differ, because its latch starts from ground and is handed the first stage's imbalance through M9 and M10.

| Figure | Model |
|---|---|
| Integration gain | fp - fn per volt of input, read when the higher latch node has risen to a tenth of the supply, with both input signs from the same state as above |
| Offset sigma | The input pair's sigma in quadrature with the share of each latch pair (M5 and M6, M7 and M8, M9 and M10). A share is found by putting one pair sigma in series with the gate of one device of the pair and bisecting on the input for the trip point of the judged evaluation, measured from the trip point without the offset, so that the memory of earlier decisions cancels |
| Noise | As above, with the latchp capacitance for CL |
| Boost | Mboost, whose drain and source are both on tail1, carries no current and couples clkb into tail1 by its mean gate capacitance over a swing of the supply |

\|Vthp\| is the threshold of M5 at half the supply. Where M5 already carries the criterion's current at zero gate drive (pfet_01v8_lvt at L = 0.35 um at ff and 125 C), the conventional latch's integration is read after a fall of 50 mV instead.

### Closed-form estimate

The delay model of section 2.6 of An 8-bit successive-approximation register analog-to-digital converter operating at 125 kS/s with enhanced comparator in 180 nm CMOS technology is kept as `searchsizer::models::conventional`, the hand check of the conventional latch. It takes the integration time t0 from the charge of x, y, the tail and the outputs moved by the stack's current, the initial imbalance dV0 = 2 \|Vthp\| gm1 dVin / Itail, and the regeneration tlatch = (CL / gm,L) ln(vdd / (2 dV0)) with gm,L = gm3 + gm5 at the crossing point vdd - \|Vthp\|. Each equation is written as a procedure on SI numbers, and the tests check its units by giving every argument in a second set of units (ns, uA, mV, mm) and comparing the scaled result. Equation 18 of the same section, which has \|Vthp\| in the numerator of a time, fails that check and is not used.

## Search

`tclsh sizer/searchsizer.tcl size -topology TOPOLOGY -start FILE` (`make size-conventional`, `make size-dualfoot`) searches from a hand-written start under `sizes/start/` and writes the result to `sizes/TOPOLOGY.tcl`. Each round evaluates every neighbour of the present sizes at the nine corners and moves to the best one. When no neighbour is better, the neighbours two steps away (2.25 times wider or narrower, two tabulated lengths longer or shorter) are tried, the search goes on from the best of them if it is better, and it stops when none of those is better either, or when the budget of candidates (400 by default) is spent. A candidate is evaluated by a worker process for each corner, `tclsh sizer/searchsizer.tcl evaluate`, at most `nproc` at once, and a candidate met twice is not evaluated again.

| Move | Devices |
|---|---|
| 1.5 times wider or narrower | each group sized together. Conventional latch and variant: Mtail, M1 and M2, M3 and M4, M5 and M6, M7 and M8, M13 and M14, Mdn1 and Mdp1, Mdn2 and Mdp2, Mrx and Mry. Double-tail latch: Mtail1, M1 and M2, M3 and M4, Mtail2, M5 and M6, M7 and M8, M9 and M10, Mon and Mop, Mpon and Mpop, Mcn1 and Mcp1, Mcn1 alone (the latch-tail edge), Mcn2 and Mcp2 (the precharge delay), Mboost |
| One tabulated length longer or shorter | the same groups |
| nfet_01v8 in place of nfet_01v8_lvt, and back | Mtail, and M13 and M14. In the double-tail latch, Mtail1, Mcn1, Mcn2, and Mon with Mop |
| Two p devices in series, or one | every p device (`series_p`) |
| Clocked reset of x and y, or none | Mrx and Mry, at 1 um and 0.35 um when first taken (`reset_xy`) |
| Boosted first stage, or none | Mboost, at 2 um and 1 um when first taken (`boost`, double-tail latch only) |

A width is split into the fewest fingers of at most 5 um, with an even count for Mtail, M1 and M2, and each finger is rounded to a whole number of 10 nm. The kit's generator draws each half of a finger on the 5 nm grid, rounding up, so a finger of an odd number of 5 nm would be drawn 5 nm wider than its size, which LVS refuses on a finger under about 0.5 um. A finger under 0.42 um or a device over 120 um is not a neighbour.

Candidates are ordered by the number of binding rows unmet at their worst corner, then by the shortfall, then by the energy at its worst corner, then by the total gate area. The shortfall adds the excess of each binding row over its limit at every corner, as a fraction of the limit. A delay that does not resolve counts with its late delay, or as 20 ns when it does not decide at all, and an offset or noise that the model cannot give adds 10. Because the count of unmet rows comes first, a row once met is never traded for a row that is out of reach. The systematic offset row has no model, because the lumped latch is symmetric, and the stretch rows are not searched.

The search prints each round's move and figures, and at its end each binding row with its worst corner. It writes every candidate it evaluated, with its sizes and figures, a line each into `build/search/TOPOLOGY/history.txt`. `tclsh sizer/searchsizer.tcl tradeoff -history FILE -out FILE.md` writes the candidates of a history that no other candidate beats in all three of the delay at ss_1v0_m40, the offset sigma at fs_1v0_m40 and the clock-stopped current at fs_1v4_125, as a table with the energy at its worst corner. A candidate that is no worse than another in all three and better in one beats it, and an unresolved figure is worse than any number. A row that is not met is printed with the figure and corner of the chosen sizes and with the best figure that any candidate reached.

## Known limits

- The on-state tables are per um of a 2 um finger. Narrow and wide fingers are scaled from it, and only the off current is corrected for the finger width.
- Every node capacitance is taken once, at half the supply on every terminal, although junction and gate capacitances change with the bias as the outputs fall.
- Coupling enters from the other node's slope in the previous step, and the gate-source capacitance of the latch devices is counted to ground only.
- The wiring is 3 fF on every node, from the extraction of the first layout (27 fF over its nine nets, `signoff run signoff/comparator.toml`, commit 47264c7). A different floorplan will differ.
- The offset refers the latch p pair's mismatch through the same integration gain as the n pair's, although the p pair acts only once the outputs have parted.
- The model finds the variant's outputs reset within the 5 ns low phase at the slow 1.0 V corners, where the schematic leaves them at 0.3 V to 0.4 V with 1 um reset devices, and so predicts steady decisions that the benches do not see (1.24 ns at ss_1v0_125 in the Sizing study). The cause has not been traced. The capacitances taken at half the supply are one suspect, because the outputs stay below 0.4 V during this reset.
- The model and the benches disagree most at the cold 1.0 V corners, where every device of the latch is below threshold. The figures are in the Sizing study.

## Worst corner

For each binding row, `predict` prints the worst corner over the corners that the row applies to: the greatest value for a row with a max, the least for a row with a min, and the one nearest its bound for a row with both. The delay row takes the slower of the steady and the after-stop decision at each corner, and an unresolved decision is worse than any number. The clock-stopped row takes the greater of the two clock levels.
