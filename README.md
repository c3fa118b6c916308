# searchsizer

searchsizer sizes clocked regenerative comparators for the SkyWater sky130 process. It is proved on a comparator for a 1.2 V SAR front end that must hold its figures from 1.0 V to 1.4 V and from -40 C to 125 C. Three topologies are sized against the same specification: `comparator_conventional`, a dynamic latch, `comparator_dualfoot`, the same latch with two clocked feet on x and y driven by a delayed clock made inside the block, and `comparator_doubletail`, a double-tail latch whose latch has its own clocked p tail and starts from ground. Each is drawn as an xschem schematic from a sizes file written by the tool. The conventional latch is the signed-off topology, `[vars] top` of `signoff/comparator.toml`, because after extraction it meets every binding row but the delay row, which no sizing of the three topologies meets (Sizing study, Choice of the signed-off topology). At ss_1v0_m40 and fs_1v0_m40 it decides no input up to 50 mV within the 5 ns evaluation phase (Benches of the comparator, Figures at the nine corners), so its offset and noise figures there are read from an undecided output difference. It is laid out by a Magic script with a common-centroid input pair in a guard ring of its own, extracted, and simulated at the nine corners of the specification by the sign-off command `signoff`, a tool that the project needs. The Magic script also draws the double-tail latch, which keeps its sizes, schematic and documents as a studied topology.

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Conditions of use

The figures of the block hold under the conditions of its benches (Benches of the comparator) and under three more:

- The input must have settled by 1 ns after the clock falls, as in the delay bench. The input pair conducts while the clock is low, so a later move leaves part of the earlier input in the next decision.
- The two outputs are the latch nodes and must carry equal loads, because a difference between them is an input offset.
- The figures after a stop hold when the input of the first decision is applied while the clock is stopped, as in the delay bench. Another input held during the stop moves the trip point of the first decision toward it, past the offset limit at some corners.

## Commands

| Command | What it does |
|---|---|
| `make` | Writes the schematic from the sizes file, netlists it, draws the layout and runs `signoff run signoff/comparator.toml` |
| `make test` | Runs the project's own tests (tcltest), which end with a line `N passed, N failed`, then the guard ring check on the block's layout (`make guard-ring`). A failed test that is not listed in `tests/misses`, a test file that stops with an error, a run in which no test ran, or a guard ring check that does not print `guard ring: closed` fails it |

The benches in `benches/` name the cell under test `@TOP@`. `make benches` writes each into `build/benches/` with the cell of `[vars] top` in its place, and `signoff` runs those copies, so the top is named once, in `signoff/comparator.toml`. `make` and `make test` write them first.

`make delay-sweep` runs the delay bench on the extracted block at the nine corners at inputs of 0.5, 1, 2, 5, 10 and 50 mV and writes `doc/delay_sweep.md`. The benches and their checks are described in Benches of the comparator.

Other targets: `make schematic` writes the xschem schematic of the topology of `[vars] top` from its sizes file (`TOPOLOGY=conventional` or `TOPOLOGY=dualfoot` for the others), `make netlist` netlists it into `build/netlist/`, `make views` writes the schematic and the tool's SPICE netlist of every sizes file into `cells/`, `make layout` draws the layout into `build/layout/` (the floorplan is described in Layout), `make guard-ring` runs the guard ring check on it, `make hand-sizing`, `make p-leakage` and `make finger-study` repeat the runs behind the hand sizing, and `make lock` copies the locked limits again.

| Sizing target | What it does |
|---|---|
| `make tables` | Runs the operating-point sweeps of the kit's devices at every process and temperature into `build/optables/`, keyed by a checksum of the kit's model files. A table that is current is not run again |
| `make size-conventional`, `make size-dualfoot`, `make size-doubletail` | Searches for the sizes of a topology from its hand-written start in `sizes/start/` and writes `sizes/TOPOLOGY.tcl`, printing each step and, for a row that no size meets, the best figure and the corner that binds. `BUDGET` sets the most candidates (400). Every candidate with its figures is written to `build/search/TOPOLOGY/history.txt`, and `tclsh sizer/searchsizer.tcl tradeoff -history FILE -out FILE.md` tabulates the candidates on the edge of the delay at ss_1v0_m40, the offset sigma at fs_1v0_m40 and the clock-stopped current at fs_1v4_125 |
| `make predict` | Predicts every figure of the sized block at the nine corners of the limits file, prints the worst corner of each binding row and writes `build/predict/TOPOLOGY.csv` |
| `make compare` | Compares the predictions of `TOPOLOGY` with the figures of its own measurement. The cell that `signoff/comparator.toml` signs off (`[vars] top`, the conventional latch) is compared with the last `signoff run` in `build/signoff/` into `doc/model_agreement.md`; run `make signoff` first, on a clean tree, so that the named commit is the one that was measured. Any other topology is compared with the schematic run of `make study` in `build/study/TOPOLOGY/sim/spec` into `doc/model_agreement_TOPOLOGY.md`, and stops with a message when that run is missing. A run whose decks instantiate another cell is refused |
| `make study` | Simulates the schematic of each topology with every bench (delay, energy, leakage, offset with its 40 mismatch samples at tt and fs_1v0_m40, kickback and noise) at the nine corners through `signoff sim`, compares the predictions, and writes `doc/sizing_study.md` from `doc/sizing_study.in.md`. `STUDY_BENCHES` narrows the benches and `JOBS` the runs at once. `make study-extracted` takes the figures of `[vars] top` from the last `signoff run` instead |
| `make attempt-NAME` | Simulates the sizes of a recorded attempt at the delay row, `doc/attempts/NAME.tcl`, with the delay, energy and leakage benches at the nine corners, into `build/attempts/NAME/` |

| Characterisation target | What it does |
|---|---|
| `make corners` | Runs every short bench (delay, clock-stopped current, offset without mismatch, kickback, noise, and the energy at 1.2 V) at the 45 points of the grid (five processes, 1.0, 1.2 and 1.4 V, -40, 27 and 125 C) through `signoff sim`, one run a point on every core, printing each point as it ends. It writes `doc/corners.md` (worst point and margin of each row, the delay at every point, the points missed, the shmoo when one was run) and `doc/corners_delay.png`, drawn by gnuplot from `doc/corners_delay.gp`. A point without a figure of a row fails it, except a point where the noise bench stopped with an error of its own, which the document gives as no value with that reason and counts as a miss |
| `make shmoo` | Runs the delay bench from 1.00 V to 1.40 V in 0.05 V steps at -40, 27 and 125 C at every process and writes `doc/corners.md` again with the lowest supply at which the delay row holds, steady and after the stop. It needs the grid of `make corners` |
| `make mc` | Runs the offset bench with 500 mismatch samples at tt and fs_1v0_m40 and 100 at the seven other signoff corners (`SAMPLES=N` sets both counts) and writes `doc/montecarlo.md` with the mean, the sigma and its 95% interval, the yield against the sigma and systematic limits, the worst samples and a histogram of each corner |
| `make crossings` | Runs the delay bench at the crossings of the specification's ranges in `benches/crossings.toml` and, on an extraction, with the wire capacitors scaled high and low, and writes `doc/crossings.md` |

These run the extracted layout of `[vars] top` by default, and the schematic of any topology with `VIEW=schematic TOPOLOGY=NAME`. `JOBS` sets the runs at once. Each run keeps its `signoff sim` command and commit beside its folder in `build/characterise/VIEW_TOPOLOGY/`, and the documents name them. `make corners-doc`, `make mc-doc` and `make crossings-doc` write the documents again from the runs there. Every row missed at a point gets a pending row `grid:ROW:POINT`, which the scripts write into that folder for `signoff/pending`.

`make test` builds the tables first. The first build takes about a minute on eight cores and a few minutes on two.

`bash .ci/run` installs the Debian packages it needs, runs `make test`, builds the netlist, the layout and the benches, runs `signoff` whole and prints `signoff/pending`. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Tools

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | every simulation |
| xschem | 3.4 | schematic and batch netlisting, with the kit's `xschemrc` |
| Magic | 8.3 | layout, with the kit's device generators |
| netgen | 1.5 | layout against schematic, through `signoff` |
| Tcl | 8.6, with tcllib | the sizing tool and the tests |
| sky130A | under `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`) and layout rules |
| signoff | as installed | DRC, LVS, extraction and the specification over corners |
| gnuplot | 6.0 (Debian `gnuplot-nox`) | the delay plot of `make corners` |
| KLayout | 0.30, its Python module under `$PYTHON_EXE` | the layout picture of `make layout-picture` |

xschem needs `$HOME/.xschem` to exist before it netlists in batch. `.ci/run` creates it.

## Layout of the repository

| Folder | Contents |
|---|---|
| sizer/ | the Tcl package `searchsizer`: specification reader, the reader of `signoff sim` runs with the statistics of the characterisation, operating-point tables, the lumped transient of the three topologies, worst-corner selector, search, predictions, model comparison, sizes reader, topology table, writers and the command line `sizer/searchsizer.tcl` (verbs `size`, `tradeoff`, `evaluate`, `schematic`, `netlist`, `tables`, `predict`, `compare`) |
| sizes/ | sizes of each topology, written by the search, and the hand-written starts of the search in `sizes/start/` |
| cells/ | xschem schematics and SPICE netlists, written from the sizes files |
| benches/ | ngspice benches judged by `signoff` (delay, offset, kickback, energy, leakage), the noise bench's Tcl command, the crossing corners, and the scripts that tabulate the delay sweep, the corner grid and shmoo, the mismatch run and the crossings and scale an extraction's wires |
| layout/ | the Magic layout script (`comparator.tcl`) and its parts: device rows and terminals, the common-centroid array, tap rings, ports and the floorplan of each topology; the guard ring check `check_guard_ring.tcl` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | benches, layout, delay sweep, corners and shmoo, mismatch, crossings, sizing core, sizing study, attempts at the delay row, hand sizing, design review table, model agreement and CI time budget |
| tests/ | tcltest files, test inputs in `tests/cases/`, fault patches in `tests/faults/`, the list of known misses in `tests/misses` |

The limits file `signoff/comparator.limits.toml` is a copy of the project's lock and is never edited here. `signoff/pending` started as the locked pending list and only loses rows as parts are built, or has them narrowed. It is the one list of unmet figures and unbuilt parts, and CI prints it. Tests that fail today stay in the suite and are named in `tests/misses`, where they are run and printed but do not fail `make test`.
