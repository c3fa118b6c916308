# Sizing study

The three topologies were sized by the search against the same limits file, from their hand-written starts in `sizes/start/`: the conventional latch (`comparator_conventional`), the dual-foot variant (`comparator_dualfoot`) and the double-tail latch (`comparator_doubletail`). Every figure in this study is that of the topology's schematic netlist in the benches of `signoff`, without wiring, so that the three are compared on equal terms. The conventional latch and the double-tail latch also have layouts, whose extracted figures are given in Benches of the comparator. The runs are listed at the end.

## Binding rows

The worst figure of each binding row over the nine corners, steady and after the stop and for both input signs. The offset sigma is taken over 40 mismatch samples at tt and fs_1v0_m40, and the energy counts the share drawn from the clock input as well as from the supply.

| Row | Limit | Conventional | Dual-foot | Double-tail |
|---|---|---|---|---|
| delay_1mv | 1.5 ns | not resolved at ss_1v0_m40, sf_1v0_m40 and fs_1v0_m40, steady and after the stop. 3.64 ns after the stop at ss_1v0_125 and 1.60 ns at tt | not resolved at ss_1v0_m40, and steady at ss_1v0_125 and sf_1v0_m40. 4.82 ns after the stop at fs_1v0_m40 and 1.53 ns at tt | not resolved at ss_1v0_m40, and steady at sf_1v0_m40. 4.91 ns after the stop at fs_1v0_m40, 3.34 ns at ss_1v0_125, 1.84 ns at tt and 1.51 ns at sf_1v4_125 |
| offset_sigma | 4 mV at tt and fs_1v0_m40 | met, 2.05 mV at its worst | 22.9 mV at fs_1v0_m40 | 5.93 mV at tt, 6.72 mV at fs_1v0_m40 |
| offset_systematic | ±4 mV | the span's edge (+50 mV) at sf_1v0_m40, 5.60 mV at ss_1v0_125 | the span's edge at ss_1v0_m40, ss_1v0_125, sf_1v0_m40 and sf_1v4_125 | met, 0.10 mV at its worst |
| noise_rms | 1 mV | no value at sf_1v0_m40 and ss_1v0_125, 0.531 mV at its worst elsewhere | no value at six corners | 1.51 mV at sf_1v4_125, 1.09 mV at ss_1v0_125, 1.02 mV at ff_1v4_125 |
| energy_1v2 | 300 fJ | met, 270.7 fJ at ff_1v4_125 | met, 298.4 fJ at ff_1v4_125 | met, 260.7 fJ at fs_1v4_125 |
| idd_stopped | 1 uA | met, 0.526 uA at fs_1v4_125 | met, 0.886 uA at fs_1v4_125 | met, 0.972 uA at fs_1v4_125 |

No topology meets the delay row at its searched sizes, and none decides within 5 ns at ss_1v0_m40. In the conventional latch and the variant the latch decides near half the supply, which at ss and -40 C lies below both thresholds, and three recorded attempts found no size that decides there within the row (Delay row, attempts 1 to 3). The double-tail latch starts from ground instead, and a sizing of it with every p device at L = 0.35 um decides within 1.57 ns at ss_1v0_m40 and within the row at the eight other corners (Delay row, attempt 4). That sizing draws 808.1 fJ and 23.3 uA with the clock stopped, and its offset sigma at fs_1v0_m40 is at least 39.9 mV. The searched double-tail lies at the other end of the same edge: held to 1 uA of stopped current, its latch p pair and latch tail are too weak to decide at ss_1v0_m40, and its latch starts before the first stage has built gain at fs_1v0_m40.

The cause of the double-tail's noise misses at ss_1v0_125, ff_1v4_125 and sf_1v4_125 has not been traced. The model, which refers the latch's noise through the first stage's gain, predicts 0.38 mV to 0.67 mV there. The conventional latch's and the variant's noise runs find no trip point, or no level that gives both outcomes, wherever their outputs are not reset within the low phase.

## Choice of topology for the layout

The double-tail latch is chosen for the layout. It is the only topology of which a sizing decides within the half period at every corner, and the only one whose delay at ss_1v0_m40 can be brought to the row's 1.5 ns at all, so the row that decides whether the comparator works at the end of the battery's life is within reach of it alone. At its searched sizes it meets the energy, clock-stopped current and systematic offset rows, and it misses the offset sigma and noise rows by less than a factor of two. The conventional latch misses the systematic offset row at two corners and the variant at four. The conventional latch meets the offset sigma row and has a layout, but its latch cannot decide at the cold 1.0 V corners at any size, and neither can the variant's. `[vars] top` stays `comparator_conventional` until the double-tail has a layout.

The double-tail's offset sigma at fs_1v0_m40 and its delay at ss_1v0_m40 trade against each other and against the stopped current through the same devices, as the trade-off tables of attempt 4 show. Its layout is therefore drawn from `sizes/doubletail.tcl` as searched, and the next change to the circuit is a first stage with gain within a few hundred picoseconds at the cold corners.

## Choice of the signed-off topology

With the delay row out of reach (Delay row, attempts 1 to 4), the block that is signed off is the topology that meets the most binding rows other than delay after extraction, and between equals the one with the least shortfall on the others. Both topologies that have a layout were measured by `signoff run signoff/comparator.toml` with each as `[vars] top`: the double-tail latch at commit ce7a447, and the conventional latch at commit c6e706e, with its common-centroid layout, M1 and M2 at 20 um and M7 and M8 at 2.0/0.5 um (Benches of the comparator, Figures at the nine corners). The delay bench of the second run judges each cycle after an opposite decision, and its offset bench takes the trip point farther from zero.

| Row | Limit | Conventional, extracted | Double-tail, extracted |
|---|---|---|---|
| delay_1mv | 1.5 ns | not resolved at ss_1v0_m40, sf_1v0_m40, fs_1v0_m40 and steady at ss_1v0_125; 1.90 ns at tt | not resolved at ss_1v0_m40, sf_1v0_m40, fs_1v0_m40 and steady at ss_1v0_125; 2.81 ns at tt |
| offset_sigma | 4 mV at tt and fs_1v0_m40 | met, 2.29 mV and 2.49 mV | 7.60 mV and 19.76 mV |
| offset_systematic | ±4 mV | met, -0.59 mV at its worst | no trip point at the four 1.0 V corners |
| noise_rms | 1 mV | met, 0.547 mV at its worst | no value at the four 1.0 V corners, 1.336 mV at sf_1v4_125 |
| energy_1v2 | 300 fJ | met, 285.07 fJ at ff_1v4_125 | 340.4 fJ and 353.8 fJ at ff_1v4_125 and fs_1v4_125 |
| idd_stopped | 1 uA | met, 0.835 uA at fs_1v4_125 | met, 0.973 uA at fs_1v4_125 |

The conventional latch meets the five binding rows other than delay and the double-tail one, so the conventional latch is `[vars] top`. The double-tail keeps its sizes, schematic, layout script and documents as a studied topology, and the choice of topology above records why it was laid out.

## Model against simulation

The tables compare every prediction with its measurement. The delay and the energy agree within the bounds at most corners for the three topologies. The misses are listed under each topology. Those that bear on the search are these.

- The lumped transient predicts no decision within 5 ns at fs_1v0_m40 and sf_1v0_m40 for the double-tail, where its schematic decides in 4.1 ns to 4.9 ns. The search sees these corners as unresolved either way.
- The double-tail's noise is predicted 46% to 75% low at tt and at three of the 1.4 V corners, and its offset sigma 53% high at tt. One suspect is the moment at which the model reads the gain, when the higher latch node has risen to a tenth of the supply.
- The current with the clock stopped is over-predicted by one to two decades at the corners where it is far below the limit, for the three topologies. The worst corner of the row, fs_1v4_125 with the clock high, is predicted within the bound for the three.
- The conventional latch's steady delay at ss_1v0_125 is predicted 93% slower than measured, so the search there is pessimistic.

@CONVENTIONAL@

@DUALFOOT@

@DOUBLETAIL@

@RUN@

The first decision of the hand-written start of the variant, quoted in attempt 2, was run on copies of the decks above, as that attempt describes, and is not part of `make study`. The figures of attempt 4 are those of `make attempt-delay_1mv_4`.
