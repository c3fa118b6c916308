# Sizing study

The tables below give the figures of every binding row of the specification at every corner, as predicted by the sizing models and as simulated on the schematic netlist of each topology at the sizes of sizes/TOPOLOGY.tcl. The delay is simulated for both input signs, in steady clocking and after the clock has stopped for 10 us. The offset sigma and noise rows are predicted only, because their benches are not built yet, and the systematic offset row has neither a prediction nor a bench.

@CONVENTIONAL@

@DUALFOOT@

@RUN@
