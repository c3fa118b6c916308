# CI time budget

CI must finish within 60 minutes on two cores. Every time in this note was taken under `taskset -c 0,1` on a clone of commit a6e97ea, so that at most two cores served each run.

## Benches on the extracted netlist

Each bench was run once at five of the nine corners with `taskset -c 0,1 signoff sim signoff/comparator.toml BENCH --corner CORNER`, which extracts the layout, writes the deck and runs ngspice once. The times include the extraction and the set-up by `signoff`.

| Bench | tt (s) | ss_1v0_m40 (s) | ss_1v0_125 (s) | ff_1v4_125 (s) | fs_1v4_125 (s) | Budget per run in the plan (s) | minutes |
|---|---|---|---|---|---|---|---|
| delay | 4.7 | 6.2 | 5.2 | 4.9 | 6.6 | 10 | 1 |
| energy | 2.7 | 3.2 | 2.4 | 2.9 | 3.1 | 10 | 1 |
| leakage | 2.1 | 2.1 | 2.4 | 2.3 | 2.2 | 10 | 1 |

The delay bench carries two copies of the block and a 10 us stopped clock, and is the slowest. Each bench's `minutes` in `signoff/comparator.toml` is set to 1, about nine times the slowest run, so that a run which hangs is stopped without failing a slow but sound one.

## The whole CI run

`CI=true taskset -c 0,1 bash .ci/run`, with HOME set to a new empty folder, took 36 s on a fresh clone and exited 0. The steps were then timed one by one in the same clone, each under `taskset -c 0,1`.

| Step | Time (s) |
|---|---|
| `make test` | 8.5 |
| `make netlist layout` | 0.6 |
| `signoff run signoff/comparator.toml` | 27.8 |

The specification over nine corners takes most of the `signoff` run. The Debian packages were already installed, so no install time is included.

The benches that are not built yet (offset, noise, kickback), the 80 mismatch samples and the fault runs will add to this. The plan's estimate for all of them is about 35 minutes of wall time on two cores.

## After the sizing core

The sizing core adds the operating-point tables, which `make test` builds for the nine pairs of process and temperature that the corners need (27 ngspice runs, at most `nproc` at once), the tests of the tables, models and predictions, and the fault `worst_corner_swapped`, which runs `make test` on a copy of the project.

`CI=true taskset -c 0,1 bash .ci/run` with HOME set to a new empty folder took 5 min 28 s on a fresh clone of commit 57f0a1e and exited 0, with `make test` at 173 passed and 0 failed. In that run `signoff` reported 20 s for the specification over nine corners and 111 s for the fault run. The table build and `make test` took the rest. The delay bench now steps the reset phase before each judged edge at 10 ps at most, and took 3.6 s at tt with `signoff sim signoff/comparator.toml delay --corner tt` at commit fa1d76f, within its 10 s budget.

## After sizing both topologies

The fault `tail_quarter_width` writes the netlist and the layout again in a copy of the project and runs the specification over nine corners on it.

`CI=true taskset -c 0,1 bash .ci/run` with HOME set to a new empty folder took 9 min 18 s on a fresh clone of commit 4a2e0a6 and exited 0, with `make test` at 268 passed, 0 failed and one listed miss (models-4.1). In that run `signoff` reported 35 s for the specification over nine corners and 212 s for the two fault runs. The table build, which ran two at once, and `make test` took most of the rest.

## After the remaining benches

The offset, noise and kickback benches and the clock share of the energy bench were timed with `taskset -c 0,1 signoff sim signoff/comparator.toml BENCH -j 2` (two runs at a time on two cores) over the nine corners, and the offset bench also over its 80 mismatch samples. The offset, kickback and energy times were taken on the layout of commit 4222224 (a tail of 15 um), and the noise times at commit 53da2f8 under `taskset -c 2,3`. The times include the extraction and the set-up by `signoff`.

| Bench | Runs | Mean per run (s) | Slowest run (s) | Budget per run in the plan (s) | minutes |
|---|---|---|---|---|---|
| offset | 9 corners and 80 samples | 13.3 | 21.4 | 15 | 4 |
| noise | 9 corners | 149 | 208 | 90 | 8 |
| kickback | 9 corners | 2.2 | 2.5 | 10 | 1 |
| energy | 9 corners | 2.6 | 2.9 | 10 | 1 |

The offset bench runs a 10 us ramp of 1010 cycles at a step of 100 ps, and a shorter ramp would give up the 0.2 mV resolution. The noise bench is over its budget, because it runs the offset bench first for its trip points, and then one to three passes of 280 decisions with a random current in every transistor at a step of at most 100 ps. The noise run at sf_1v0_m40 stops after the offset ramps (12 s), because they find no trip point. Its `minutes` is about 2.4 times the slowest run, and the others' about nine times, as before. The nine noise runs took 11 min 25 s of wall time on two cores, and the offset runs 9 min 55 s.

`CI=true taskset -c 0,1 bash .ci/run` with HOME set to a new empty folder took 30 min 4 s on a fresh clone of commit 6fb3b12 and ended in SIGNOFF OPEN, with `make test` at 364 passed, 0 failed and one listed miss (models-4.1). In that run `signoff` reported 1208 s for the specification over nine corners and the 80 offset samples, and 270 s for the two fault runs. The table build and `make test` took most of the rest. Every figure of the specification in that run equals the one of `signoff run` at commit 53da2f8, the noise included, because each noise pass draws with a fixed seed.

## After the double-tail

The double-tail latch adds its writer, model, search and noise-bench tests to `make test`; the block that `signoff run` judges is still the conventional latch.

`taskset -c 0,1 .ci/run` with HOME set to a new empty folder took 27 min 5 s on a fresh clone of commit 901c55c and exited 0 in SIGNOFF OPEN, with `make test` at 493 passed, 0 failed and two listed misses (models-4.1, models-7.15). In that run `signoff` reported 790 s for the specification over nine corners and the 80 offset samples, and 509 s for the two fault runs. The table build (27 ngspice runs, two at once), `make test`, `make netlist layout` and the lock, drc, lvs and pex checks took the remaining 326 s. The layout of the chosen topology, its benches and the layout faults will add to this.

## After the layout of the double-tail

The double-tail latch is `[vars] top` from here on, so `signoff run` extracts its layout and runs every bench on that extraction at the nine corners, with the 40 offset samples. `make test` adds the guard ring check on the block (`make guard-ring`), its own tests on small layouts drawn by Magic, and the layout tests of the double-tail floorplan, two of which run signoff's lvs on a drawn case. The faults grow from two to seven: `tail_quarter_width` runs the delay row and `input_half_width_offset` the systematic offset row on a faulted copy at the nine corners, `input_half_width_lvs` and `latch_output_open` run lvs, `poly_spacing_cut` drc, `guard_ring_removed` the guard ring check, and `worst_corner_swapped` runs `make test` whole.

`taskset -c 0,1 .ci/run` with HOME set to a new empty folder took 40 min 21 s (2421 s) on a fresh clone of commit 91d3f02 and exited 0 in SIGNOFF OPEN, with `make test` at 614 passed, 0 failed and three listed misses (layout-3.7, models-4.1, models-7.15). The other six cores of the machine ran `make mc VIEW=extracted` at the same time, pinned to them.

| Step | Time |
|---|---|
| Table build (27 ngspice runs, two at once) | 3.2 min |
| tcltest files | 4.7 min |
| `make guard-ring`, `make netlist layout` | a few seconds |
| signoff: lock, drc, lvs, pex | about 10 s |
| signoff: specification over nine corners and 80 offset samples | 1262 s (21.0 min) |
| signoff: seven fault runs | 681 s (11.4 min) |

On the conventional latch the specification took 790 s at commit 901c55c and 1174 s at commit 15766e5, on a host whose speed varied between those runs, so the double-tail's extraction, with 20 devices and the wire capacitors of about 20 nets, costs little more. The whole run leaves about 20 minutes of the 60-minute bound, and the benches' `minutes` are unchanged.

## After the return to the conventional latch

The conventional latch is `[vars] top` again, with its common-centroid layout, so `signoff run` extracts that layout and runs every bench on it at the nine corners, with the 40 offset samples. The delay bench runs two more cycles and the 50 mV cycles before each judged one, and `make test` adds the bench tests of the memory and hysteresis stand-ins, the deck tests and the layout tests of the conventional floorplan. The seven faults are those of the double-tail, planted in the conventional floorplan, and `tail_quarter_width` runs the delay row at the nine corners on a faulted copy.

`taskset -c 0,1 .ci/run` with HOME set to a new empty folder took 47 min 13 s (2833 s) on a fresh clone of commit 324137c and exited 0 in SIGNOFF OPEN, with `make test` at 650 passed, 0 failed and three listed misses (layout-3.7, models-4.1, models-7.15). Nothing else ran on the machine's other six cores.

| Step | Time |
|---|---|
| Table build, tcltest files, `make guard-ring`, `make netlist layout benches`, lock, drc, lvs and pex | 668 s (11.1 min) |
| signoff: specification over nine corners and 80 offset samples | 1366 s (22.8 min) |
| signoff: seven fault runs | 799 s (13.3 min) |

The whole run leaves about 13 minutes of the 60-minute bound. The specification took 1262 s on the extracted double-tail at commit 91d3f02 and 1366 s here. The noise bench now finds its trip points at all nine corners and runs its passes at each, where on the double-tail it stopped after the offset ramps at the four 1.0 V corners, and the delay deck runs two more cycles. The benches' `minutes` are unchanged.
