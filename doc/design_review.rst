Design review findings
======================

The plan was reviewed once before any design work, a second review of the plan added three cases later, a review of the double-tail change added findings 15 to 18, and a review of the return to the conventional latch added findings 19 to 24. Each finding is listed with its severity, the change it made, and the test, bench or run that covers it. Where the part is not built yet, the pending row that stands for it is named instead. Test names refer to ``make test``, and rows of the form ``comparator:...`` or ``unbuilt:...`` are rows of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 1
     - Timing one output crossing half the supply times the common-mode fall, not a decision
     - high
     - The delay bench times the output difference reaching half the supply with the sign the input sets, on the third cycle, for both signs
     - ``benches/delay.sp``; test benches-1.2 (outputs that fall together without deciding) and benches-1.1 (known delay)
   * - 2
     - A halved input device cannot fail the sigma row, because a sigma is taken about the mean
     - high
     - Locked row offset_systematic, two fault entries, ramp over at least ±50 mV
     - ``benches/offset.sp`` ramps inp over ±50 mV and back at 0.2 mV a cycle, and the row offset_systematic judges its mean trip point at the nine corners (tests offset-1.1 to 4.2, with offsets of ±3 mV, trips beyond the span and hysteresis of both signs). The block reads -0.7 mV to -0.1 mV at eight corners and the edge of the span at sf_1v0_m40, where it is not reset (``comparator:spec:offset_systematic*``, ``signoff run`` at commit 53da2f8). The two fault entries are not written: ``unbuilt:fault:input_half_width_lvs``, ``unbuilt:fault:input_half_width_offset``
   * - 3
     - Noise fitted at one fixed input is biased by offset and reads zero when all decisions agree
     - high
     - Trip point first, decisions at several levels, mean and sigma fitted together, identical outcomes fail
     - ``benches/noise.tcl`` takes the trip points from the offset bench, decides at seven levels about each, and fits one sigma with a mean for each preset group. Levels that all give one outcome are a failed measure (test noise-1.3 and noise-2.5 to 2.9), 0.2 mV of offset with 0.5 mV of noise reads as 0.5 mV (noise-1.2), and the fit's standard error matches a hand calculation (noise-2.2). The block reads 0.263 mV to 0.546 mV at seven corners and gives no value at ss_1v0_125 and sf_1v0_m40 (``comparator:spec:noise_rms*``, ``signoff run`` at commit 53da2f8). The comparison with the model's noise in ``make compare`` is not built (``unbuilt:study:model_agreement``)
   * - 4
     - The first variant's static tail current and latch offset break energy, offset and noise
     - high
     - The variant is the conventional stack with delayed feet on x and y
     - ``comparator_dualfoot`` is sized by the search and written as a schematic and a netlist by the tool (``sizes/dualfoot.tcl``, ``cells/comparator_dualfoot.sch``). Its schematic meets the energy row (258.8 fJ of supply energy at ff_1v4_125) and the clock-stopped current row (0.886 uA with the clock high at fs_1v4_125) at the nine corners, (figures from ``make study-extracted`` at commit 5c689f6). On its schematic it misses the offset sigma row (22.9 mV over 40 samples at fs_1v0_m40), and its noise bench finds no trip point, or no level that gives both outcomes, at six corners (``make study`` at commit 301eb46, Sizing study)
   * - 5
     - Operating-point capacitances are near zero, and x, y and the tail were left out
     - high
     - Capacitances from AC or charge runs, x, y and tail in t0 and energy
     - The operating-point tables take every terminal capacitance from AC runs, split into a channel part per um of width and junction parts per um2 of diffusion area and per um of perimeter (``sizer/optable.tcl``). Test optable-1.2 compares a looked-up drain and gate capacitance of a 3 um device with the kit's diffusion against a direct AC run, within 2%. The models add x, y and the tail to the integration and to the energy (tests models-2.1 and models-2.3)
   * - 6
     - No size of the conventional latch meets both the ss_1v0_125 delay and the hot 1.2 V energy
     - high
     - None in the plan, the conventional latch is the reference topology
     - Measured at every corner by ``signoff run``. With the clock share counted, the searched conventional latch drew 308.8 fJ at ff_1v4_125 after extraction and missed the energy row (``signoff sim signoff/comparator.toml energy`` with the bench of commit ef42808 on the layout of commit 4222224). With its tail narrowed from 15 um to 12 um it draws 295.7 fJ there (225.9 fJ from the supply and 69.8 fJ from the clock) and keeps the steady delay at ss_1v0_125 within the row (1.43 ns), but takes 4.26 ns at ss_1v0_125 after a stopped clock (``signoff run signoff/comparator.toml`` at commit 53da2f8, Benches of the comparator, Earlier figures of the conventional latch). The delay row stays in ``comparator:spec:delay_1mv*``, and the Sizing study and the three attempts at the delay row give the analysis
   * - 7
     - An undecided cycle prints no delay, so an out-of-reach row has no value
     - medium
     - An undecided cycle prints the half period and ``resolved = 0``
     - ``benches/delay.sp``; tests benches-1.2 and benches-1.3
   * - 8
     - The clock stopped high was not covered by the 1 uA row
     - medium
     - The leakage bench prints ``idd_ua`` for both clock levels and both are judged
     - ``benches/leakage.sp`` at the nine corners; test benches-3.1 (both levels, in order)
   * - 9
     - The variant's delay model used the wrong current, added the feet in parallel and copied a unit error
     - medium
     - Model rewritten with degenerated gm and a unit check in every model test
     - The unit check by rescaling covers every equation of the conventional latch's models and rejects equation 18 as printed (tests models-1.1 and models-1.2). Both topologies are now predicted by one lumped transient of the drawn devices, so the variant's feet enter as devices in series with the latch n devices and need no equation of their own. Its steady delay, its delay after a stop and its foot delay at tt are compared with a hand calculation (tests models-3.1 to models-3.3)
   * - 10
     - The model's Vth readout for the p device does not track turn-on and goes negative at ff_1v4_125
     - medium
     - Vth by a constant-current criterion at the latch's Vds
     - The tables take Vth by a drain current of 100 nA times W/L at the latch's Vds, as a magnitude, and a device that carries that current at zero gate drive is an error, never a negative threshold (tests optable-2.1 and optable-2.2)
   * - 11
     - Offset and noise were evaluated only at tt
     - medium
     - Both at every corner in the tool, sigma row at tt and fs_1v0_m40, ``make mc`` for the rest
     - ``tclsh sizer/searchsizer.tcl predict`` gives offset and noise at all nine corners. ``signoff run`` measures the offset sigma over 40 samples at tt (1.887 mV) and fs_1v0_m40 (1.798 mV), and the noise at every corner where it can be fitted (commit 53da2f8). The 500-sample run and the other corners are not built: ``unbuilt:run:montecarlo_500``
   * - 12
     - CI time does not close on two cores at the first budgets
     - medium
     - Tighter budgets, bench times measured on two cores and set as ``minutes``
     - CI time budget (``doc/ci_budget.md``), measured for every bench under two cores. The offset bench meets its 15 s budget on average and the noise bench exceeds its 90 s budget, and the whole CI run stays within 60 minutes
   * - 13
     - The kickback stretch row conflicts with the offset row
     - low
     - None, a stretch row printed with its figure
     - ``benches/kickback.sp`` holds each input on 1 pF behind a kit switch (tests kickback-1.1 to 2.6 against C/(C + 1 pF) times the clock step). The block kicks 6.9 mV to 46.2 mV, missing the stretch row at every corner, worst at ff_1v4_125 (``signoff run`` at commit 53da2f8). A stretch row gates nothing, so it has no pending row
   * - 14
     - The variant decided with the wrong sign at ss_1v0_125
     - medium
     - Every delay run checks the sign, for inputs of both signs
     - ``benches/delay.sp`` at every corner; test benches-1.3 (a stand-in that decides with the wrong sign). At ss_1v0_125 its steady decision does not resolve, because its outputs are not reset within the low phase, and after the stop it resolves both signs in 3.18 ns (Sizing study)

Second review
-------------

The three cases were found by reading the plan. Each was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 58

   * - #
     - Case
     - State
     - What was run and what covers it
   * - 1
     - The allowed p devices leak more than the 1 uA row permits with the clock stopped high
     - fixed for the conventional latch
     - ``make p-leakage`` gave 1.28 uA per um of off current at L = 0.35 um at fs, 1.4 V, 125 C, and 0.35 uA and 0.12 uA per um at 0.5 um and 0.7 um. The hand-sized block uses L = 0.5 um for M5 and M6 and 0.7 um for M7 and M8, and the leakage bench measured 0.526 uA with the clock high at fs_1v4_125 after extraction, the highest of the nine corners, so the row is met and has left the pending list (``signoff run signoff/comparator.toml`` at commit cc521f1). The models now predict the current with the clock high from an off-current table against finger width (test models-2.4 against a direct run). The search holds idd_stopped as a binding row. The searched conventional latch keeps these lengths and measures 0.526 uA after extraction, and the searched variant, whose delay chain's p devices are at L = 0.5 um, measures 0.886 uA on its schematic, both with the clock high at fs_1v4_125 (``signoff run`` and ``make study-extracted`` at commit 5c689f6)
   * - 2
     - The first decision after the clock was stopped low is slower and was never judged
     - still open, listed
     - The delay bench now holds the clock low for 10 us after three cycles and judges the first decision after it, for both signs, beside the steady cycle. For the searched conventional latch after extraction it adds 0.27 ns at tt (1.83 ns against 1.56 ns) and 2.75 ns at ss_1v0_125, and the first decision misses the 1.5 ns row at both (``signoff run`` at commit 5c689f6). The row stays in ``comparator:spec:delay_1mv*`` with its figure. The clocked reset of x and y is a move of the search for both topologies, and neither search took it. Taken in the hand-written sizes of the third attempt at the delay row, it makes the first decision after the stop as fast as the steady one at tt (1.71 ns against 1.70 ns), but with L = 0.35 um p devices and a ten times wider latch that circuit misses the energy and clock-stopped current rows
   * - 3
     - The trnoise sources of the noise bench are sized from a static state in which the variant's input pair does not integrate
     - fixed in the bench
     - The noise bench freezes every transistor alone at the node voltages of the middle of the integration, with the clock high and a delayed clock low where there is one, reads its drain current noise with ``.noise``, and injects a random current of that density between its drain and source while the clock is high. With sources on the input devices only it gave 0.309 ± 0.024 mV at tt against the input pair's estimate of 0.256 mV (Benches of the comparator, Checks of the benches). The block's noise row stands in ``comparator:spec:noise_rms*`` for the two corners without a value

Review of the double-tail change
--------------------------------

The findings are numbered as in the review of the double-tail change, which read the plan's double-tail section and its rebuild of the circuit. Each is listed with the change it made and the test or run that covers it. Figures of the double-tail are those of its schematic without wiring, from ``make study`` at commit 301eb46 (Sizing study) and from ``make attempt-delay_1mv_4`` (Delay row, attempt 4).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 15
     - The double-tail as probed misses the clock-stopped current row at both clock levels, and the fix costs delay
     - high
     - The p devices that sit off across the full supply while the clock is stopped are named for each clock level. Those that act only in reset (M3, M4, Mpon, Mpop, Mcp1, Mcp2) start at L = 0.5 um or 1 um in the hand-written start, the latch tail at 3/1 um, and the search holds both stopped currents and the energy at the nine corners from its first candidate
     - The leakage and energy benches at the nine corners on the schematic (Sizing study). The searched double-tail draws 0.972 uA with the clock stopped high at fs_1v4_125 and 260.7 fJ at fs_1v4_125 at 1.2 V, and it does not decide within 5 ns at ss_1v0_m40. The sizing that decides at every corner (attempt 4, every p device at L = 0.35 um) draws 23.3 uA with the clock stopped low at fs_1v4_125 and 808.1 fJ. The model's stopped current at both levels is checked against the off currents of the devices that hold the supply (tests models-7.13 and models-7.14) and compared with the bench at every corner in ``doc/model_agreement_doubletail.md``
   * - 16
     - The latch starts before the first stage has integrated at fs_1v0_m40, so its own mismatch sets the offset
     - high
     - Offset sigma at fs_1v0_m40 and noise bind from the first search. The offset model refers each latch pair to the input by an injected offset in the lumped transient
     - The offset bench with 40 mismatch samples at tt and fs_1v0_m40 and the noise bench at the nine corners on the schematic (Sizing study): the searched double-tail reads 5.93 mV of offset sigma at tt and 6.72 mV at fs_1v0_m40 over 40 samples, and 1.51 mV of noise at its worst (sf_1v4_125). Tests models-7.4 and models-7.17 compare the model's share of the latch p pair with an injected-offset ngspice run at tt and at fs_1v0_m40. Attempt 4 records the trade-off: the sizing that decides within 1.57 ns at every corner reads at least 39.9 mV of offset sigma at fs_1v0_m40, and the search's edge is tabulated there
   * - 17
     - The first decision after a stopped clock would go unjudged
     - medium
     - None needed. The delay bench judges the third cycle and the first cycle after a 10 us stop, for both signs
     - ``benches/delay.sp``, test benches-1.4, and the delay row at the nine corners, for every topology in the Sizing study and for attempt 4 (1.57 ns after the stop at ss_1v0_m40 against 1.52 ns steady)
   * - 18
     - The tail fault would quarter the double-tail's first-stage tail, which hardly sets its delay
     - medium
     - For the double-tail, ``tail_quarter_width`` quarters the latch tail Mtail2, in the netlist and the layout
     - The ``tail_quarter_width`` fault of ``signoff/comparator.toml``, whose patch sets Mtail2 of ``sizes/doubletail.tcl`` from 3 um to 0.75 um; its outcome in ``signoff run`` stands in ``signoff/pending`` (Layout of the double-tail latch)

Review of the return to the conventional latch
----------------------------------------------

The findings are numbered as in the review of the return to the conventional latch, which checked its numbers by schematic runs of the conventional latch with the measured wire capacitances lumped to ground. Each is listed with the change it made and the test or run that covers it. Extracted figures are those of ``signoff run signoff/comparator.toml`` at commit c6e706e (Benches of the comparator, Figures at the nine corners).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 19
     - The clocked reset of x and y breaks the energy and clock-stopped current rows that the conventional latch meets
     - high
     - The outputs of the top are reset by M7 and M8 alone, at 2.0/0.5 um, and the sizes file keeps ``reset_xy 0``
     - The energy and leakage rows at the nine corners after extraction: 285.07 fJ at ff_1v4_125 and 0.835 uA with the clock stopped high at fs_1v4_125. The runs behind the reset size are recorded in the header of ``sizes/conventional.tcl``. The search still offers ``reset_xy`` as a move, because its energy, leakage and reset levels are not modelled yet
   * - 20
     - The models start every cycle from a complete reset, so the search cannot see the reset and can undo it
     - high
     - Not built in this change. The lumped transient still starts each cycle from a complete reset, so M7 and M8 were sized by the measured runs in the header of ``sizes/conventional.tcl``, not by the search
     - The offset bench's hysteresis at the nine corners in ``signoff run`` (at most 0.78 mV, at ss_1v0_125), and the delay bench's judged cycles after an opposite decision. No search test prices the reset yet
   * - 21
     - No row that CI judges sees hysteresis
     - high
     - ``benches/offset.sp`` prints as ``offset_mv`` the trip point farther from zero, and prints both trip points and the hysteresis beside it
     - Tests offset-3.3 and offset-3.4 (unequal trip points in both orders read as the farther one) and offset-3.5 (20 mV of hysteresis about zero reads 10 mV and fails offset_systematic). The row offset_systematic at the nine corners after extraction: -0.59 mV at its worst, with 0.78 mV of hysteresis
   * - 22
     - The resize-and-extract loop has no energy guard band, no stop rule it can meet and no check for a stale wiring table
     - high
     - Not built in this change. The sizes were changed by recorded hand steps on the extraction, which left 14.9 fJ of margin on energy_1v2
     - The energy row after extraction (285.07 fJ at ff_1v4_125). The wiring table, the guard band in the search and the ``[[rebuilt]]`` entry on the table are not written
   * - 23
     - A behavioural model with one delay hides the cycles that do not decide
     - medium
     - Not built in this change
     - ``unbuilt:view:verilog``
   * - 24
     - The delay bench holds one input sign on every cycle, so a latch with memory is judged after a decision that helps it
     - high
     - Each judged cycle of ``benches/delay.sp``, steady and after the stop, follows a cycle whose input has the other sign and 50 mV, and the bench prints ``opposite`` for each case
     - Tests benches-1.5 (a stand-in with memory reads 2.5 ns under the bench and 0.5 ns with the input sign held) and benches-1.6 (a stand-in without memory reads the same under both). The delay row at the nine corners after extraction: the steady cycle at ss_1v0_125 no longer decides within 5 ns, and the row stands in ``comparator:spec:delay_1mv*``
