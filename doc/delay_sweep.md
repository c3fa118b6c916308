# Delay sweep

The tables give the delay of comparator_conventional, extracted from its layout, at differential inputs from 0.5 mV to 50 mV. The delay is timed from the clock crossing half the supply to the output difference reaching half the supply with the sign of the input. Each input is applied with both signs (positive when inp is above inn) in steady clocking and in the first evaluation after the clock was stopped low for 10 us. A cycle that does not decide within the 5 ns half period is shown as not resolved. The tables are of the earlier sizes of commit 8224f97 (M1 and M2 at 24 um, M7 and M8 at 1.5/0.7 um), with an input of one sign on every cycle, and are not those of the present block.

The runs are those of signoff sim signoff/comparator.toml delay --at vin=0.5m,1m,2m,5m,10m,50m -j 2 --out build/delay_sweep at commit 8224f97. The tables are written from their logs by `make delay-sweep` (`tclsh benches/delay_sweep.tcl`), which writes the whole file again from a new run.

## tt (1.2 V, 27 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | 1.615 | 1.787 | 1.880 | 2.273 |
| 1 | 1.504 | 1.618 | 1.697 | 1.873 |
| 2 | 1.357 | 1.424 | 1.498 | 1.579 |
| 5 | 1.127 | 1.155 | 1.232 | 1.261 |
| 10 | 0.943 | 0.957 | 1.036 | 1.051 |
| 50 | 0.539 | 0.542 | 0.658 | 0.661 |

## ss_1v0_m40 (1.0 V, -40 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | not resolved | not resolved | not resolved | not resolved |
| 1 | not resolved | not resolved | not resolved | not resolved |
| 2 | not resolved | not resolved | not resolved | not resolved |
| 5 | not resolved | not resolved | not resolved | not resolved |
| 10 | not resolved | not resolved | not resolved | not resolved |
| 50 | not resolved | not resolved | not resolved | not resolved |

## ss_1v0_125 (1.0 V, 125 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | 1.425 | 1.438 | 4.306 | not resolved |
| 1 | 1.415 | 1.428 | 3.918 | 4.261 |
| 2 | 1.396 | 1.409 | 3.496 | 3.655 |
| 5 | 1.342 | 1.354 | 2.935 | 2.993 |
| 10 | 1.261 | 1.271 | 2.512 | 2.542 |
| 50 | 1.957 | 1.987 | 1.671 | 1.680 |

## ff_1v4_m40 (1.4 V, -40 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | 0.905 | 1.187 | 0.915 | 1.204 |
| 1 | 0.822 | 0.941 | 0.833 | 0.955 |
| 2 | 0.724 | 0.781 | 0.737 | 0.794 |
| 5 | 0.586 | 0.607 | 0.601 | 0.622 |
| 10 | 0.483 | 0.493 | 0.499 | 0.509 |
| 50 | 0.269 | 0.270 | 0.292 | 0.294 |

## ff_1v4_125 (1.4 V, 125 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | 1.104 | not resolved | 1.129 | not resolved |
| 1 | 1.036 | 1.245 | 1.057 | 1.275 |
| 2 | 0.947 | 1.047 | 0.966 | 1.066 |
| 5 | 0.808 | 0.847 | 0.823 | 0.862 |
| 10 | 0.692 | 0.712 | 0.707 | 0.726 |
| 50 | 0.417 | 0.421 | 0.434 | 0.438 |

## sf_1v0_m40 (1.0 V, -40 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | not resolved | 2.101 | not resolved | not resolved |
| 1 | not resolved | not resolved | not resolved | not resolved |
| 2 | not resolved | not resolved | not resolved | not resolved |
| 5 | not resolved | not resolved | 4.515 | 4.587 |
| 10 | not resolved | not resolved | 3.612 | 3.655 |
| 50 | not resolved | not resolved | 2.079 | 2.091 |

## fs_1v0_m40 (1.0 V, -40 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | not resolved | not resolved | not resolved | not resolved |
| 1 | not resolved | not resolved | not resolved | not resolved |
| 2 | not resolved | not resolved | not resolved | not resolved |
| 5 | not resolved | not resolved | not resolved | not resolved |
| 10 | not resolved | not resolved | not resolved | not resolved |
| 50 | not resolved | not resolved | not resolved | not resolved |

## sf_1v4_125 (1.4 V, 125 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | not resolved | 1.197 | 1.242 | not resolved |
| 1 | 1.866 | not resolved | 1.159 | 1.496 |
| 2 | 0.951 | not resolved | 1.052 | 1.199 |
| 5 | 0.833 | 0.877 | 0.883 | 0.939 |
| 10 | 0.718 | 0.743 | 0.745 | 0.772 |
| 50 | 0.420 | 0.425 | 0.430 | 0.435 |

## fs_1v4_125 (1.4 V, 125 C)

| Input (mV) | Steady positive (ns) | Steady negative (ns) | After the stop positive (ns) | After the stop negative (ns) |
|---|---|---|---|---|
| 0.5 | 1.313 | 1.720 | 1.365 | 1.796 |
| 1 | 1.225 | 1.399 | 1.272 | 1.443 |
| 2 | 1.117 | 1.202 | 1.159 | 1.241 |
| 5 | 0.950 | 0.985 | 0.990 | 1.022 |
| 10 | 0.816 | 0.833 | 0.854 | 0.870 |
| 50 | 0.500 | 0.503 | 0.540 | 0.544 |
