# Sizing study

Both topologies were sized by the search against the same limits file, from their hand-written starts in `sizes/start/`. The conventional latch (`comparator_conventional`) is laid out, and its figures here are those of `signoff run` on the extracted layout. The dual-foot variant (`comparator_dualfoot`) has no layout, and its figures are those of its schematic netlist in the same benches. The runs are listed at the end.

## Binding rows

The worst figure of each binding row, over the nine corners, steady and after the stop and for both input signs. The offset sigma and noise figures are predicted only, because their benches are not built, and the systematic offset row has neither a prediction nor a bench. The energy row counts the energy drawn from the clock input as well as from the supply, and the energy bench measures the supply share only, so both the measured supply energy and the predicted total are given.

| Row | Limit | Conventional | Dual-foot |
|---|---|---|---|
| delay_1mv | 1.5 ns | not resolved at ss_1v0_m40, sf_1v0_m40 and fs_1v0_m40, steady and after the stop. 4.15 ns after the stop at ss_1v0_125, 1.83 ns after the stop at tt. The negative sign not resolved steady at sf_1v4_125 | not resolved steady at ss_1v0_m40, ss_1v0_125 and sf_1v0_m40, and after the stop at ss_1v0_m40 (6.54 ns). 4.82 ns after the stop at fs_1v0_m40, 1.53 ns after the stop at tt |
| offset_sigma, predicted | 4 mV at tt and fs_1v0_m40 | 2.58 mV at tt, not resolved at fs_1v0_m40 | 5.56 mV at tt, 35.8 mV at fs_1v0_m40 |
| noise_rms, predicted | 1 mV | not resolved at the three cold 1.0 V corners, at most 0.336 mV elsewhere | 1.33 mV at fs_1v0_m40 |
| energy_1v2 | 300 fJ | 227.8 fJ measured (supply), 270.7 fJ predicted (total), both at ff_1v4_125 | 258.8 fJ measured (supply), 288.0 fJ predicted (total), both at ff_1v4_125 |
| idd_stopped | 1 uA | 0.526 uA, clock high at fs_1v4_125 | 0.886 uA, clock high at fs_1v4_125 |

The delay row binds for both topologies and is met by neither. At the three cold 1.0 V corners the input common mode of 0.5 V is below the threshold of the input pair, and no device of either stack is above threshold when the decision must be made. The analysis of each topology, and of a third circuit that adds a clocked reset of x and y and a ten times wider latch, is in the three recorded attempts at the delay row (Delay row, attempts 1 to 3). The energy and clock-stopped current rows are met by both, and they are what kept the search from wider reset devices and shorter p devices. For the variant, the predicted offset and noise rows bind as well at fs_1v0_m40. There the model reads the integration gain when clkd crosses half the supply, before the slow n input pair has integrated much, so the latch's own mismatch and noise are divided by a small gain.

The extracted conventional layout decides outp high for both signs of a 1 mV input in the steady cycle at sf_1v4_125, which its symmetric schematic does not. The delay deck of that corner with the input set to 2 mV resolves both signs (0.95 ns and 1.04 ns), so the layout's imbalance, with the memory of the two earlier decisions, lies between 1 mV and 2 mV at this corner. It belongs to the systematic offset row and to the common-centroid layout of the chosen topology, neither of which is built.

## Choice of topology

The conventional latch stays the topology of the layout and `[vars] top`. Neither topology meets the delay row, so the choice rests on the other rows and on the corners where the delay is met. The variant's predicted offset sigma (5.56 mV at tt and 35.8 mV at fs_1v0_m40) and noise (1.33 mV) miss rows that the conventional latch meets wherever it resolves, its steady decision does not resolve at ss_1v0_125 where the conventional latch decides in 1.40 ns, and it is nearer the energy and clock-stopped current limits. The variant is faster at tt (0.98 ns steady against 1.56 ns) and resolves at fs_1v0_m40, which the conventional latch does not, but these gains do not make up for three rows that it misses and the conventional latch does not.

## Model against simulation

The tables compare every prediction with its measurement. The delay and the energy agree within the bounds at most corners for both topologies. The misses are listed under each topology. Three of them bear on the search.

- The lumped transient does not show that the variant's outputs are not reset within the 5 ns low phase at the slow 1.0 V corners, and predicts steady decisions of 2.23 ns at ss_1v0_m40 and 1.24 ns at ss_1v0_125 that the schematic does not make. The search narrowed the output reset devices on that prediction.
- The conventional latch's steady delay at ss_1v0_125 is predicted 84% slower than measured, so the search there is pessimistic.
- The current with the clock stopped low is over-predicted by one to two decades at the cold corners, where it is far below the limit, and the current with the clock high is predicted slightly negative at fs_1v0_m40 (-0.0022 uA against 0.00022 uA measured). Neither changes the worst corner of the row, which is fs_1v4_125 with the clock high, predicted within 1%.

@CONVENTIONAL@

@DUALFOOT@

@DOUBLETAIL@

@RUN@

The first decision of the hand-written start of the variant, quoted in attempt 2, and the input of 2 mV at sf_1v4_125 were run on copies of the decks above, as the attempts describe, and are not part of `make study`.
