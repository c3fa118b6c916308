# Sizing core

The sizing core of searchsizer predicts the figures of a sized comparator at every corner of the limits file from tables of the kit's devices, without simulating the block. It is the Tcl package under `sizer/`, run as `tclsh sizer/searchsizer.tcl` with the verbs `tables`, `predict` and `compare`. This note describes the tables and the models of the conventional latch. The agreement of the models with the benches is given in Model agreement.

## Specification

The corners and rows are read from `signoff/comparator.limits.toml`, the one copy of the numbers. A missing key, a garbled line, an unknown process, a kit other than `sky130` or a missing file stops the tool with the file and line. The energy row is judged at the supply that its `at` key names (1.2 V), with the process and temperature of each corner.

## Operating-point tables

`tclsh sizer/searchsizer.tcl tables` runs one ngspice deck for each device model, process (tt, ss, ff, sf, fs) and temperature (-40, 27, 125 C), 45 in all, with `libs.tech/combined/sky130.lib.spice`. Each run has a folder of its own under `build/optables/KEY/`, where KEY is the md5 checksum of the kit's model files, and at most `nproc` runs go at once, each with one thread. A run is taken again only when its folder lacks the deck that would be written now, a data file or the deck's last line, or when ngspice reported an error. `make test` builds only the nine pairs of process and temperature that the corners of the limits file need.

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

The capacitance runs split each terminal's capacitance into a part per um of width and junction parts per um2 of area and per um of perimeter. The models then add the junctions of each terminal as Magic extracts the layout: a device of nf fingers has nf + 1 diffusions, an end diffusion belongs to its finger whole, and an inner one is split in halves. The schematic writer gives each finger's instance the same junction area and perimeter, so that the schematic and the extracted layout count a shared diffusion once.

The off current has its own table against the finger width, because it changes with the width far more than per-um scaling allows. At fs, 1.4 V and 125 C, pfet_01v8_lvt with L = 0.5 um leaks 0.349 uA per um as a 1 um finger (`make p-leakage`, commit 2e768e0) and 0.219 uA per um as a 2 um finger (`tclsh sizer/searchsizer.tcl tables`, commit c3a84b0). The width of 0.55 um is not tabulated, because the kit's card for pfet_01v8_lvt at that width and L = 1 um has a negative pclm at ff and -40 C, which stops the whole run.

The threshold is the gate-source voltage at which the drain current reaches 100 nA times W/L, at the latch's Vds of half the supply. A device that carries this current at zero gate drive, as pfet_01v8_lvt at L = 0.35 um does at fs and 125 C, has no threshold, and the lookup stops with an error instead of returning a negative value. Pelgrom coefficients are read from `sw_mm_vth0_*` in the kit's `models_global.spice`.

## Models of the conventional latch

Every figure is taken at one process and temperature from the tables. Currents are the table's value per um times the device's width.

| Quantity | Model |
|---|---|
| Operating point in evaluation | Both outputs held at Vo, the tail device, one input device and one latch n device in series, solved by bisection for the tail and x voltages |
| \|Vthp\| | Threshold of M5 at half the supply |
| Node capacitances | Output: M3, M5 and M7 drains, M4 and M6 gates and the 20 fF load, at the crossing point Vo = vdd - \|Vthp\|. x: M1 drain and M3 source, and tail: Mtail drain and both input sources, at the start of evaluation (Vo = vdd), because at the crossing the input pair is in triode |
| Reset levels of x and the tail | x charged through M3 from the reset outputs, the tail through the input pair from x and drained by the tail device's off current, integrated from 0 V over the reset time in steps of at most 2 mV |
| Integration time t0 | The charge of x, y and the tail above their evaluation levels, moved by the tail current at the start of evaluation, plus the fall of both outputs from vdd to vdd - \|Vthp\|, integrated over the current of the latch n device at eight output voltages |
| Initial imbalance | dV0 = 2 \|Vthp\| gm1 dVin / Itail at the crossing point, for dVin = 1 mV |
| Regeneration | tlatch = (CL / gm,L) ln(vdd / (2 dV0)), with gm,L = gm3 + gm5 at the crossing point |
| Steady delay | t0 + tlatch after a reset of 5 ns |
| Delay after a stop | t0 + tlatch after a reset of 10 us, which leaves x and the tail higher |
| Offset sigma | sqrt(sigma1^2 + (gm3/gm1 sigma3)^2 + (gm5/gm1 sigma5)^2), each pair's sigma being sqrt(2) Avt / sqrt(W L) |
| Noise | sqrt(4 k T gamma / (gm1 t0) + 2 k T / (CL A^2)), with gamma = 1 and A = dV0 / dVin |
| Supply energy | vdd times the charge of the output that fell (CL vdd), the dip of the other output (CL \|Vthp\|), x, y and the tail to their reset levels, plus the off current of M5 and M7 on the low output for the rest of the evaluation |
| Clock energy | vdd squared times the gate capacitance of Mtail, M7 and M8 at half the supply |
| Current with the clock low | Off current of the tail device at the tail level that a 10 us stop leaves |
| Current with the clock high | Off current of M5 and M7 on the low output and of M4 on the high one, each with the full supply across it |

A corner does not resolve when the latch n device carries less current at vdd - \|Vthp\| than the p devices pull up with there, so that the outputs settle above the crossing point, or when t0 + tlatch reaches the half period of 5 ns. The model then gives `unresolved`, never a number, and the noise figure, which needs t0, is left out at that corner.

Each equation is written as a procedure on SI numbers, and the tests check its units by giving every argument in a second set of units (ns, uA, mV, mm) and comparing the scaled result. Equation 18 of section 2.6 of An 8-bit successive-approximation register analog-to-digital converter operating at 125 kS/s with enhanced comparator in 180 nm CMOS technology, which has |Vthp| in the numerator of a time, fails that check and is not used.

## Known limits

- The on-state tables are per um of a 2 um finger. Narrow and wide fingers are scaled from it, which the off-current table shows can be wrong by tens of percent at the hot fast corners.
- The models see no wiring. The extracted layout adds 27 fF of wiring capacitance over all nets (`signoff run signoff/comparator.toml`, commit 47264c7).
- The current with the clock low counts only the tail device. The leakage bench also sees the drain junctions at the supply. The measured current is 2.4 nA at most, at sf_1v4_125 (`signoff run signoff/comparator.toml`, commit 47264c7).
- The regeneration uses the transconductance at the crossing point, where the p devices are at their threshold and the n devices of the latch are near triode, so it takes no account of how the loop gain grows as the outputs part.
- The steady model starts each reset from 0 V on x, y and the tail and has no memory of the previous decision. The delay bench repeats one input sign, which moves the measured steady delay by a few tens of ps (Hand sizing of comparator_conventional, Finger forms and the steady delay).

## Worst corner

For each binding row, `predict` prints the worst corner over the corners that the row applies to: the greatest value for a row with a max, the least for a row with a min, and the one nearest its bound for a row with both. The delay row takes the slower of the steady and the after-stop decision at each corner, and an unresolved decision is worse than any number. The clock-stopped row takes the greater of the two clock levels.
