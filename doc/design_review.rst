Design review findings
======================

The plan was reviewed once before any design work, by three reviewers who hunted ordinary operation, limits and errors, and budgets. Every finding was accepted. The table below gives each finding with its failing case, the fix the project carries and the test or run that covers it. A row whose part is not built yet says so; it stands on signoff/pending under the project's own key.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A computed edge time reaches ``alter @vd[pwl] = [ ... ]`` as ``$&var`` text with 6 digits, so edges sit on a 10 fs grid and the metastability fit is refused.
     - high
     - Edges are control vectors (``deck::vector`` and ``alter @v[pwl] = vector``), results are printed with ``print`` after ``set numdgt=16`` and parsed by ``ngspice::run``, which rejects a value printed with fewer digits.
     - tests/sim/dr1.test: an edge moved by 3e-17 s through this path moves the mid-ramp voltage by 5.4e-7 V within 10%; the ``$&`` text path loses it. The metastability decks (templates/meta.sp, window.sp) add every offset to the balance point inside the process from a vector of 10^-k with 17 digits; tests/meta.test checks those vectors. On dfxtp_1 at tt the sweep measures clock to Q down to 1e-16 s (the D-rise tail has a local tau of 68.7 to 70.5 ps), and tau moves 0.02% or less with the step halved and with reltol ten times tighter (``make check-meta``, reports/mtbf_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md).
   * - DR2
     - Unseen metastability points across the whole sweep include points at the nominal delay, so every correct fit fails.
     - high
     - Fit range first, at least 5 unseen points strictly between fitted points, fits of fewer than 4 points refused.
     - tests/fit.test: a curve with a flat head and a log tail leaves its head out of the range and does not judge unseen points there; ranges of 0 to 3 points are refused; fewer than 5 inside points stop the check. On dfxtp_1 at tt ``make check-meta`` judges the unseen points inside the fit range and the eight past it to k 18 (doc/method.md, Fit), and leaves those before the range unjudged. The log10 and Tw faults fail it (signoff/hd.toml).
   * - DR3
     - Plain netlists give clock-to-Q medians of 28% and 38%, while the pooled median of 24.5% passes.
     - high
     - The library is characterised on the C-extracted view from ``signoff extract`` under ``parasitics = "c"``. ``make check`` computes the clock-to-Q median per cell, corner and edge from signoff's reference CSV and fails above 10%.
     - tests/report.test: a case with clock-to-Q at 28% and 38% whose pooled median is 24.5% fails the gate; 10.01% fails, 10% passes. CI prints the medians of dfxtp_1 at tt.
   * - DR4
     - One active edge puts dlxtn_1's Q arc on GATE_N rising; dlclkp_2's GCLK falls with CLK.
     - high
     - Opening and closing edges per latch; gated clock outputs as combinational arcs with a statetable.
     - Latch part built. tests/discover.test (storage-3 to storage-3.7): a transmission-gate latch and a clocked-inverter latch open while E is high get Q on E rising_edge, D to Q combinational positive_unate, and setup_falling, hold_falling and the pulse width on E; a latch open while GN is low with an inverted output gets falling_edge and D to QN negative_unate; the kit's dlxtn_1 gets GATE_N falling_edge, D to Q combinational and setup_rising and hold_rising. CI sensitises GATE_N falling to Q and D to Q with GATE_N low, and build/reports/arcset.txt has no rows for dlxtn_1. The clock-gate part is not built (isotau:cell:sky130_fd_sc_hd__dlclkp_2).
   * - DR5
     - dlclkp_2's disable direction has no GCLK edge on the early side of the balance point.
     - high
     - The arc file names the side on which the output makes an edge; a sweep that never crosses is refused naming the side.
     - The refusal is built: a swept point whose output never makes its edge stops the sweep with a message naming the side (tests/meta.test). The side comes from the group type in lib/measure/meta.tcl (early for a flip-flop), not yet from the arc file; the clock gate is not built (isotau:cell:sky130_fd_sc_hd__dlclkp_2).
   * - DR6
     - sdfbbp_1's non_seq arcs between SET_B and RESET_B are missing, and typing arcs by the input's role mistypes RESET_B to Q_N.
     - high
     - Asynchronous pins enumerated together, clear_preset_var1 and _var2, arcs typed by the value forced on each output, non_seq by bisection on the release offset.
     - The typing rule is built for every asynchronous pin: discovery types each arc by the value that the asserted pin forces on the output. On dfrtp_4, RESET_B to Q is clear and positive_unate (tests/discover.test dfrtp-1 and dfrtp-2), sensitise checks it in CI on measured levels, and ``make cells`` writes it as a clear group that ``signoff`` re-simulates (reports/cells_tt.md). For sdfbbp_1 the Q_N arcs are typed and clear_preset_var1 and _var2 are found by the same enumeration (tests/discover.test), while its tables and non_seq arcs are not built yet (isotau:cell:sky130_fd_sc_hd__sdfbbp_1).
   * - DR7
     - The planted netlist fault keeps the file's size, so a cache key of names and sizes serves stale results.
     - high
     - The key is the SHA-256 of the deck, the ngspice version and the content of every file ngspice reads, following ``.include`` and ``.lib`` to the bottom, with the run folder's .spiceinit.
     - tests/ngspice.test: one digit of an included file changed at the same size misses, also two includes deep; unchanged it hits.
   * - DR8
     - A missed unseen point drops the cell to the pending list, and CI passes.
     - high
     - The project's accuracy gates exit non-zero and never write a pending row.
     - The clock-to-Q gate fails ``make check`` and writes nothing (tests/report.test). ``make check-meta`` exits non-zero on a miss and never writes the pending list: tests/meta_check.test holds a point 6% off, which misses and leaves signoff/pending unchanged. Both planted faults are [[fault]] entries with ``command = "make check-meta"`` and ``says = "unseen point"`` and fail on the value.
   * - DR9
     - Two cells at three corners do not fit 60 minutes of CI on 2 cores.
     - high
     - CI characterises at tt only; the 2-core wall time is measured with ``taskset -c 0,1``.
     - reports/ci_times.md: 322 s on 8 cores and 753 s on 2 cores (``taskset -c 0,1``), both at commit 28d5a1a.
   * - DR10
     - sdfbbp_1 costs about 2000 transients at one side state.
     - medium
     - Budgets in transients, side states screened at two grid corners, decks split under 5 minutes.
     - Constraint arcs screen their side states at two opposite corners, run the largest in full and confirm it at the middle point (lib/measure/sides.tcl, tests/sides.test with two unequal states in both orders, a failed confirmation and corners that disagree); doc/method.md (Side states) gives the edfxtp_1 DE figures. Delay and pulse-width side states and sdfbbp_1 are not built yet (isotau:side_states, isotau:cell:sky130_fd_sc_hd__sdfbbp_1).
   * - DR11
     - The clock-gated path needs dlclkp_2's Liberty, which CI does not build.
     - medium
     - CI times dfxtp_1 paths only; the clock-gated path runs in the release.
     - ``make check`` runs ``make paths``: dfxtp_1 to dfxtp_1 and dfxtp_1 to dlxtn_1 to dfxtp_1, with the worst error printed (0.57% in the run of the tree of commit 00750d0). tests/paths.test: a case just past 10% fails, the worst of two unequal errors is picked in both orders, a missing STA report section fails, and the stop on a cell missing from the library names the cell and instance (a saved OpenSTA log of the run on a library without dlxtn_1). The clock-gated path is not built (isotau:cell:sky130_fd_sc_hd__dlclkp_2).
   * - DR12
     - A corner without a shipped Liberty has no header or grid, and a fixed 13 ns stop is too short at ss.
     - medium
     - Each corner file names its header source and sets ``unlike_kit`` with a reason; stop and window times follow the corner's grid and a probe at its largest slew.
     - tests/corner.test: tt_025C_1v60 takes the header and grid of tt_025C_1v80 and is marked unlike the kit. ``make lib CORNER=tt_025C_1v60 CELLS=dfxtp_1`` was run once on the tree of commit d503046 (not in CI) and wrote a library at 1.6 V whose header says that the kit ships no tt library at 1.60 V. The delay deck sizes every window from a two-point probe at the largest slew of the corner's grid. The ss point (5.0 ns, 0.346 pF) is not run yet, because the ss corner is not built.

Second round
------------

The second round read the plan's changes after dfxtp_1 was built. Its findings stand in design-review.md; the table gives what the project carries for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 56

   * - #
     - finding
     - severity
     - covered by
   * - DR13
     - MTBF subtracted clock to Q twice.
     - high
     - lib/mtbf.tcl takes S = 1/fc minus the second flop's setup, counted from the clock edge, in the exponent and the window count alike; tests/mtbf.test holds MTBF at one point against a hand calculation. The window count runs at an S with the clock held high and at an S past the falling edge of a clock high for 0.5 ns, and both lie within a factor of 1.5 (reports/mtbf_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md).
   * - DR14
     - Latch and clock-gate hold passed output glitches.
     - high
     - Latch part built: a latch setup or hold trial fails when Q leaves the level it keeps by more than 10% of the supply (templates/constraint_latch.inc). tests/constraint.test (latch-judge-1 to latch-judge-8) holds the limit just inside and just past 0.18 V at 1.8 V. In the dlxtn_1 hold tables at tt the rule alone failed 21 of 288 trials, whose Q ended right after moving 0.19 to 0.48 V. tests/sim/latch.test (in ``make check``) reruns two offsets of the D-rise hold table at 1.5 ns slews: with D 89.95 ps before the closing edge Q keeps its 0, and at 97.45 ps Q ends at 0 after rising by about 0.48 V, which fails on the level rule alone. ``isotau check-constraints`` runs the written hold and 30% inside it; both 30%-inside runs end in the wrong state. The clock-gate part is not built (isotau:cell:sky130_fd_sc_hd__dlclkp_2).
   * - DR15
     - A cache entry of the log alone misses side files.
     - medium
     - Every deck prints its results as RESULT lines in its log, and no template writes a side file. A cache entry is the log alone under a line with its SHA-256 and size, and the results are parsed again from the log on every hit. An entry that fails the check is reported, deleted and run again. tests/ngspice.test: ngspice-6.8 edits one number in an entry and gets the first value back with a second run (before the checksum it returned the edited number), and ngspice-6.6 cuts an entry in half.
   * - DR16
     - Six cells at tt do not fit CI on 2 cores.
     - high
     - CI characterises dfxtp_1 and dlxtn_1 with their metastability, discovers the kit and sensitises the six (``make sensitise-all``, which also catches the clock_edge_inverted and reset_held faults on measured levels). ``make cells`` builds dfrtp_4 and edfxtp_1 beside the sample at tt and runs ``signoff run signoff/hd_cells.toml``, the clock-to-Q gate, ``check-constraints``, ``check-meta`` and ``mtbf``; reports/cells_tt.md holds its run, verdict, medians, side states, wall time and core time. tests/make_inputs.test holds the usage of ``isotau summary`` that writes it, and tests/report.test its side-state table. The CI wall times are in reports/ci_times.md. The constraint search is seeded by measured neighbours, with the rule chosen from counts on the eight full-bisection tables of dfxtp_1 and dlxtn_1 (tests/search.test, doc/method.md, Seeded search). reports/bench.md is the run behind the search budget: from an empty cache, dfxtp_1 at tt took 16.00 transients a constraint point at commit 7ea2529 and 9.00 at commit e303a17 (largest 16, at the first point of each table), and 20.08 and 9.80 core-minutes without metastability.
   * - DR17
     - The kit-wide comparison chose its cells with the code under test.
     - medium
     - ``make arcset`` (in CI) compares the union of cells in which discovery finds a clocked loop and cells whose shipped Liberty has a storage group, with rows for cells found by one side only. Level shifters with a loop but no clocked element are counted and not compared. tests/arcset.test holds a fake kit with each class, both one-sided rows, a stopped cell and missing and stale pending rows. A loop that never holds a value (full adders, three-input xor and xnor) is counted apart and not compared; tests/arcset.test runs the kit's xor3_1, and a Liberty that calls it sequential gives a miss naming the loop. reports/arcset.md counts the run on the kit, both one-sided classes included: 69 cells, 48 equal, 21 stopped (each on signoff/pending), none found by one side only, 7 loops without a clocked element and 9 loops that never hold a value.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised four cases. Nothing was simulated for them at the time. Each was taken with the first issue, shown by a short probe at tt on the extracted cells (doc/probes, run once in that session), and is listed here with what the project now does.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - case
     - failing case
     - state
     - what stands
   * - 1
     - MTBF applies the master's tau to the whole clock period of a dfxtp_1 synchronizer at 500 MHz, though the slave holds and resolves an undecided value with its own tau after CLK falls; the reported MTBF can be about 240 times too high.
     - built
     - Probe (doc/probes/case1): with CLK high for 1 ns, the undecided master survives the falling edge and the slave regenerates from its own balance. From run pairs on either side of the balance point, tau is 72.2 ps while CLK is high and 70.1 ps after it falls, and regeneration stalls for roughly 125 ps around the falling edge. The slave's tau is thus close to the master's here, but the stall alone moves MTBF by about e^(125/70). The MTBF part must fit the slave's tau and the back-edge delay and use the exponent t_high / tau_master + (S - t_high - back-edge delay) / tau_slave, with the window count repeated at an S beyond the falling edge. The MTBF part now sweeps again with the clock falling 0.5 ns after the edge and fits the second piece on Q: slave tau 55.9 ps (D rise) and 57.9 ps (D fall), with the lines offset by -18.1 ps and -3.6 ps at the knee, a different measure from the probe's stall on the latch nodes. Every reported frequency uses the two-piece exponent, and the window counted past the falling edge lies within a factor of 1.10 of the model (reports/mtbf_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md).
   * - 2
     - dlclkp_2 setup for disabling accepts an offset at which GCLK gives a runt pulse, because a correct result has no GCLK edge to push out and the stored 0 is correct.
     - holds; not built yet
     - Probe (doc/probes/case2): at CLK slew 0.01 ns the balance point is GATE 139.89 ps before CLK, and a GATE fall 1 to 10 ps early gives GCLK runts of 0.38 to 1.57 V while the latch ends storing 0. Within 1e-15 s late, GCLK pulses, falls back and rises again when the latch resolves. Clock-gate constraint decks must also fail any offset at which GCLK peaks above a stated fraction of the supply, and the constraint check must use the same criterion. The rule stands on signoff/pending as isotau:clock_gate:runt.
   * - 3
     - The check of a written setup moves data 30% inside the written value and requires the wrong state, so an optimistic value (true 80 ps, written 40 ps) passes, and a correct value can fail where data slightly inside the push-out limit is still captured.
     - fixed
     - ``measure::constraint_check`` runs the written value plus the bisection stop width, which must end in the right state within the 10% push-out, and the value 30% inside, where a push-out above 10% counts as the expected failure. tests/sim/constraint.test keeps the case: half of the bisected setup of dfxtp_1 at tt (clock 0.01 ns, data 0.5 ns) fails the first run. ``make check`` runs the check on every written setup and hold at the middle of its grid.
   * - 4
     - dlxtn_1 setup has no push-out reference at the closing edge, so it falls back to the bare capture limit, where D to Q stretches without bound.
     - built
     - Probe (doc/probes/case4): with D 2 ns before GATE_N rises, D to Q is 311.66 ps (rise) and 213.11 ps (fall). It is 10% higher at offsets of 176.886 ps and 118.709 ps, which is 12.3 ps and 8.1 ps before the capture limits of 164.5933 ps and 110.6228 ps, where D to Q grows without bound. For D rising near the limit, Q crosses 50% before the latch decides, so a D to Q measurement without the final-state check would report about 0.7 ns for a failed capture. Latch setup must be judged by a 10% push-out of D to Q against its delay with D well before the closing edge, as well as by the stored value, as a row of its own. The latch setup deck now judges so (templates/constraint_latch.inc, doc/method.md, Latches); its written setup at the smallest clock and data slews is 174.9 ps (rise) and 116.2 ps (fall) at tt, beside the probe's 176.886 ps and 118.709 ps at the same 0.01 ns slews and 0.5 fF load (the probe's maximum step was 1 ps, the tables' is 2 ps).

Third round
-----------

The third round read the plan after four changes: device types from model cards, ff and latch groups compared by function, two stimulus histories for constraints, and a tail tau for the design MTBF. Its findings stand in design-review.md, which marks three of them serious and gives no severity to the others. DR21 goes with the clock gate, and DR22 and DR23 with the MTBF tail figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 56

   * - #
     - finding
     - severity
     - covered by
   * - DR18
     - Device types behind wrappers: a kit device is an X instance of a wrapper subcircuit, and no ``.model`` of that name exists.
     - serious
     - lib/spice.tcl types every X or M element from the tt section of sky130.lib.spice: the wrapper subcircuit, its primitive element and that model's bin cards, which must all agree, with includes followed relative to the file that names them. tests/spice.test model-1 to model-19 run on a made-up model library (tests/cases/nokit_models): wrappers of wrappers, relative includes, bins that disagree in both orders, two primitives, and ``nokit_mystery``, which reaches no primitive and stops naming the line, device and model. kit-3 types every fet of dfxtp_1 from the kit's cards, special_nfet through the relative include. tests/discover.test models-1 puts ``nokit_mystery`` on X5 of dfxtp_1, and discovery stops at its line. The 48 arc files that discovery writes for the kit are byte-identical before and after. A model found in no library is still typed by its name in the reader, for the synthetic netlists of graph.test and discover.test, and never reaches an arc file (models-2).
   * - DR19
     - conb_1, diode_2 and macro_sparecell have no nmos or pmos device and would stop for good.
     - —
     - A resistor is a conductor, a diode or capacitor does not switch, and both are recorded in the arc file's ``passive`` entry; an instance of another kit cell is flattened first. tests/spice.test kit-4 and kit-5, model-9 to model-11, and tests/discover.test models-3 to models-6. ``make arcset`` counts none of the three as stopped (69 cells, 48 equal, 21 stopped, as before).
   * - DR20
     - A scan cell's test_cell holds a second ff group, with next_state D.
     - —
     - Only the cell-level group is read, and the ff or latch group is compared by function with its two variables matched by role (stored bit first, then its complement), so IQ and IQN equal IQ and IQ_N. tests/arcset.test arcset-roles-1 to arcset-roles-11 on tests/cases/arcset_roles.lib, arcset-test-cell-1 to arcset-test-cell-5 (the test_cell before and after the cell-level group, and the kit's sdfbbp_1), and arcset-roles-garbled-1 to -6.
   * - DR21
     - The history pulse drives GCLK through a clock gate whose enable is high.
     - —
     - Not built yet, with the clock gate (isotau:cell:sky130_fd_sc_hd__dlclkp_2).
   * - DR22
     - The tail tau is biased upward and had no convergence rule.
     - serious
     - Not built yet, with the MTBF tail figure (isotau:mtbf:tail_figure).
   * - DR23
     - A tail master tau put into e^(S/tau) ignores the piecewise model.
     - serious
     - Not built yet, with the MTBF tail figure (isotau:mtbf:tail_figure).
   * - DR24
     - The second history ran at two corners only, so a lead that flips inside the grid was not seen.
     - —
     - Every constraint table runs the close-and-reopen history on the whole grid, and every other history (the DC start, and for a latch a close on the other state) at both opposite corners and the centre. A history that is the largest at any of them runs in full, and the largest value is written at each point (doc/method.md, Stimulus histories). tests/sides.test history-1 to history-13 (the larger of unequal histories in both orders, a lead at the centre alone, a lead that changes sign, ties, three histories in both orders, garbled and short screens) and tests/constraint.test deck-history-1 to -10 (the DC-start and other-state decks, the slave codes of both old states, a missing code, a flip-flop refused the other state, an unknown history). tests/sim/history.test reruns the middle of each written dlxtn_1 table under every history, and ``isotau check-constraints`` does so for every table in CI. The dlxtn_1 D-rise hold of the review now holds from the DC start and after a close on either state.
   * - DR25
     - Arcs carry no corner, so a changed model file would not rebuild them.
     - —
     - Types come from the tt section alone. ``isotau inputs`` keeps build/arcs/models.txt with the path and SHA-256 of each of its 119 files, and every arc file depends on it. tests/make.test make-8.0: a changed tt model file remakes the arcs, and a file of the ss section alone does not; make-8.1: a model file changed at the same size and date remakes them too; tests/inputs.test inputs-7.0 to -7.2.

Probes of commit e76414e
------------------------

Probes of main at e76414e, tried as a new user would on clean clones and built checkouts, found ten cases. Each was fixed at its cause and is kept as a test.

.. list-table::
   :header-rows: 1
   :widths: 6 36 58

   * - case
     - failing case
     - test
   * - 1
     - From a DC start with the latch open, dlxtn_1 took the new value 2 ps outside its written D-rise hold (-134.3 ps at the middle point).
     - DR24 above. tests/sim/history.test sim-history-1 to -4 and ``isotau check-constraints`` run the middle of every written table under every history. With the DC start the screen wrote -129.7 ps there. A review probe then found that a latch closed on the other state took the new value 1 to 5 ps outside that value, so latches gained a third history, and the table now holds -122.8 ps.
   * - 2
     - tests/sim/liberty_readers.test readers-kit-1 asserted a parse time of under 10 s and failed on a loaded machine.
     - readers-kit-1 now counts the 428 cells only. The parse time is a figure of ``make bench`` beside OpenSTA's read (``tclsh bin/bench -parse``, reports/bench.md, Liberty parse), tested by tests/costs.test costs-parse-1 to -8, costs-median-1 to -3 and costs-parse-section-1 to -5.
   * - 3
     - ``tclsh bin/isotau`` with no arguments and ``make lib CELLS=`` evaluated the usage string.
     - tests/make_inputs.test make_inputs-1.0 to -1.7: the usage text and exit 2, also for a subcommand with missing arguments, and an empty CORNER named as such.
   * - 4
     - ``make lib CELLS=DFXTP_1`` passed the input check without case and deleted the merged library before failing.
     - tests/inputs.test inputs-2.4 to -2.7 and tests/make_inputs.test make_inputs-2.0, -3.2 and -5.0: the name must match exactly, the kit's spelling is named, nothing is written, and the library of the last good run stays.
   * - 5
     - A device on a model that is neither nfet nor pfet passed or got an unrelated message.
     - DR18, DR19 and DR25 above; tests/discover.test models-1 puts ``nokit_mystery`` on a device of dfxtp_1.
   * - 6
     - Liberty variables (IQ IQN) against discovered (IQ IQ_N) made a difference row.
     - DR20 above; tests/arcset.test arcset-roles-1.
   * - 7
     - Two makes with different cell sets, steps interleaved, left a two-cell library beside a one-cell cells.txt.
     - The merge writes the library and cells.txt together under a lock on build/lib/CORNER, and make asks for its own set through request.txt. tests/inputs.test inputs-3.4 to -3.10 and -6.0 to -6.6, tests/make_inputs.test make_inputs-3.0 and -3.1 (both orders of interleaving), tests/make.test make-5.2.
   * - 8
     - After SIGTERM or Ctrl-C, ngspice ran on as an orphan and a rerun took over a lock still in use.
     - ngspice runs under ``setpriv --pdeathsig KILL`` with a guard for the moment before the signal is armed, and each command of a shell recipe (``make check``) under ``setpriv --pdeathsig TERM``. A lock held by a zombie is stale. tests/interrupt.test interrupt-2.0 to -5.3 start a real ``make lib`` or ``make check`` (with a stand-in ngspice), send SIGTERM, SIGINT to the process group or SIGKILL, and require no process of the run left and a rerun without cleanup; tests/runlock.test stale-5 and -6.
   * - 9
     - ``HOME= make test`` crashed gnuplot in mtbf.test picture-1.
     - gnuplot runs with a HOME of its own beside the picture, and a failure names its signal and that HOME. tests/mtbf.test picture-7 to -11.
   * - 10
     - A truncated netlist ended make with "No rule to make target".
     - The generated makefiles are included with ``include``, whose failure stops make, and the input check reads each cell's netlist first. tests/inputs.test inputs-5.0 to -5.10 and tests/make_inputs.test make_inputs-4.0 to -4.4: make's last line is isotau's error with its file and line, also for a cut that leaves a device line unreadable. A netlist that the reader accepts and discovery refuses still stops in the arcs rule, where make prints its own last line.

Review of the history change
----------------------------

The third history (a latch closed on the other state) changed the plan, so one reviewer who had no part in it was given the specification, the plan and the built change, and hunted faults with probes at tt on dfxtp_1, dlxtn_1, dfrtp_4, edfxtp_1 and sdfbbp_1. Four findings; each was taken.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - #
     - failing case
     - severity
     - what stands
   * - R1
     - The change dropped the procedure that screens side states, so every arc with more than one side state (the DE arcs of edfxtp_1, every constraint arc of sdfbbp_1) stopped with "invalid command name". CI did not see it, because dfxtp_1 and dlxtn_1 have one side state an arc.
     - high
     - The side-state and history runs moved from bin/isotau into lib/measure/sides.tcl behind a table runner that a test can replace. tests/sides.test arc-runs-1 to -3: two side states under three histories write the larger state with its leading history merged, every run goes to its own folder and is counted, and a flip-flop's setup runs no other-state history.
   * - R2
     - A reset flip-flop's removal missed the history in which the asserted reset clears the other state. On dfrtp_4 (CLK to RESET_B rise) it gave 285.5, 555.3 and 915.1 ps at the corners and centre, 9.4 to 15.6 ps over the larger of the other two, and a check at the two-history value failed under it.
     - high
     - Recovery and removal take the other history as a latch does, because the asserted pin forces the old state again before the trial (``histories_of``). tests/constraint.test deck-history-11 and -12. dfrtp_4 is not built in CI (isotau:cell:sky130_fd_sc_hd__dfrtp_4).
   * - R3
     - The check ran only at the centre, a screened point, and its history pulse followed the point's own clock slew (0.833 ns ramps), not the table's (16.7 ps); the simulation test shared the check's decks.
     - medium
     - ``isotau check-constraints`` and tests/sim/history.test take the pulse, bracket and windows of the table's own grid (``constraint_check`` with the grid). tests/sim/history.test sim-history-5 to -8 also check the first clock slew with the last data slew, an unscreened point, under every history, in folders of their own.
   * - R4
     - A screen costs 48 transients a history, near a seeded full table (66 to 91), and a DC start that led the close and reopen but not the other history still ran in full; leads under the 1 ps stop width are search noise.
     - medium
     - A history runs in full only where it is the largest of all at a screened point (tests/sides.test history-12 and -13). The reviewer's proposal to drop the screen and run every history in full was not taken, because the screen keeps the cost of the larger cells down; a lead of any size still runs the history in full, so noise costs runs and never a value.

Metastability reading
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - #
     - failing case and fix
   * - M1
     - Metastability t_cq read at Q's 50% crossing, below Q's balance level, flattened dlxtn_1 D rise (+20% at k 18) and the dfxtp_1 slave piece. t_cq now ends at Q's resolved level; a synchronizer check and deep unseen points guard it.
