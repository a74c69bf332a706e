Design review table
===================

Each row is one finding against the plan: the case that fails, how bad it is,
what the project does about it, and the test, run or pending row that covers
it. Rows 1 to 15 come from the first review of the plan (design review of the
ADKIN plan, table of findings). Rows R2-1 to R2-4 come from the second review
(issue 6, cases from a second review of the plan), and rows 2-1, 2-2 and 2-5
from the same review's second round (design review of the ADKIN plan, second
round). Rows S-1 and S-2 were
found while the setup and hold tables were built, rows L-1 to L-3 while
the Liberty toolkit was built, rows K-1 to K-4 came from the review of
step 1 (issue 8, repairs from the review of step 1), rows M-1, 2-4 and
S-3 were found while SDFHx2, INVx1 and BUFx2 were added, and row C-1 while
DHLx1, DLLx2 and ICGx1 were added. Rows 3-1 to 3-5 come from the third round
(design review of the ADKIN plan, third round). Rows F-1 and F-2 come from the
fault score of the review of steps 2 to 5 (issue 15), and rows W-1 to W-3, N-1,
P-1, P-2 and M-2 were found while that issue was built. Rows I-1 to I-3 come
from the second simulation of the TT tables (issue 16, repairs from the review of
steps 2 to 5: constraint accuracy). Rows B-1, W-4 and N-2 were found while the
FF and SS kit corners were built (issue 17), and rows T-1, R-1 to R-3 and O-1 while
the held-out TT conditions at 0.63 V were built (issue 18). Row G-1 comes from issue 30.
A part that is not built yet names the pending row or the issue that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A swapped CLK to QN scaled table, or a ps/ns slip, makes the scaled
       table miss its bound, so it is listed instead of written and no
       passing item fails.
     - high
     - Each of faults 1 and 2 gets an own test that rebuilds one named table
       (per-point method, DFFHQNx1 CLK to QN at ff_0p77v_0c) which passes on
       a clean copy; scaled libraries are rebuilt in CI under ``[[rebuilt]]``.
     - Not built: ``plan:fault:1``, ``plan:fault:2``.
   * - 2
     - A bisection that takes its direction from whichever end passes hides
       an inverted pass test (fault 3) inside one step.
     - high
     - Direction fixed by the arc, bracket ends judged by the settled-level
       test of ``verify.py``, two-sided constraint verification.
     - ``tests/test_bisection.py`` (both directions, a bracket judged the
       wrong way at either end, the inverted pass test landing on the safe
       end); ``tests/test_verify.py`` (a boundary 1.99 ps and 2.01 ps from
       the table value); fault 3 (``[[fault]]``
       ``bisection_pass_test_inverted`` in ``signoff/adkin-ci.toml``), with
       clean and faulted hold values in ``reports/constraints_tt.md``.
   * - 3
     - One pass window per constraint table either never passes at 320 ps
       clock slew or accepts a large push-out at 5 ps.
     - high
     - Per-point reference run and window of 1.1 times its settle time, at
       the stated load of 1.44 fF.
     - Built at TT: every point of the 7x7 tables has its own reference and
       window (``adkin/constraint.py``). The verification windows of
       DFFHQNx1 run from 72.85 ps (5 ps slews) to 127.76 ps (320 ps) in
       ``reports/constraints_tt.md``. The SS case itself is not run yet
       (``plan:corner:ss_0p63v_100c``).
   * - 4
     - The path check cannot map a QN-only flop without an inverter and a
       combinational cell.
     - high
     - INVx1 and BUFx2 are characterised with the flops at TT and listed in
       the signoff cells. That is not enough: ``abc -liberty`` refuses a
       library whose only combinational cells are an inverter and a buffer
       ("Library with only 2 cell classes cannot be used"), so the mapping
       gate needs a third combinational function. NAND2x1 and NOR2x1 joined
       the locked cell lists (row M-1), and the gate now runs in
       ``make test``.
     - ``tests/test_mapping.py``; ``make map`` in ``make test`` on the CI
       sample and every committed library.
   * - 5
     - Characterising and signing off everything inside CI does not fit 60
       minutes.
     - high
     - CI characterises the fixed sample (DFFHQNx1 at TT, 7x7 delay grid)
       afresh and signs it off whole with every fault and rebuilt view; the
       committed libraries are made outside CI and signed off whole in CI.
     - ``.ci/run`` timed on 2 cores, figures in ``reports/ci_timing.md``.
   * - 6
     - A transient that aborts inside a control loop leaves a partial plot,
       ngspice exits 0, a measurement still finds a crossing, and the point
       is cached and written.
     - high
     - Every point prints its index, its status (end time reached) and each
       measurement; the parser rejects a missing or short status and missing,
       doubled, unexpected or garbled names; only fully ok decks are cached;
       a failed point is retried once with the write-cycle initial state and
       then has no value, and its table is not written.
     - ``tests/test_sim_ngspice.py`` and ``tests/test_sim_pool.py`` on the
       outputs in ``tests/cases/sim/`` (one point short, one measurement
       dropped, doubled name, short status, garbled value, empty output);
       ``tests/test_constraint.py`` on a truncated and a garbled output of
       the constraint deck.
   * - 7
     - 68 constraint tables of 16 points at 12 transients each is 19 to 60
       core-hours per condition set.
     - high
     - Budgets as counts, unconditioned tables as the worst of the ``when``
       tables, ``.ic`` initial state, 3x3 constraint grids grown only where
       the unseen-point gate misses.
     - Seconds per transient, transients per bisection and wall time per
       table at TT are in ``reports/constraints_tt.md``.
   * - 8
     - FF, SS and the six held-out conditions are several sessions of
       simulation.
     - medium
     - An issue delivers the code path and a proof on one cell or condition;
       long runs are batch jobs whose finished condition sets are committed
       and skipped on a rerun.
     - Not built: ``plan:corner:*``.
   * - 9
     - The first training grid was 445,000 transients and extrapolated past
       -40 C and 125 C.
     - medium
     - 27 training sets (0.60, 0.70, 0.80 V at -40, 25, 125 C per process),
       disjoint from the held-out list.
     - ``tests/test_conditions.py`` (27 sets, none held out); the run is
       ``plan:scaling:training_samples``.
   * - 10
     - ngspice keeps every plot of a control loop, so a long deck grows to
       gigabytes.
     - medium
     - Decks ``save`` only the measured nodes and ``destroy all`` after each
       point's measurements; workers are min(cores, free memory / measured
       peak).
     - ``reports/ci_timing.md`` gives the peak resident size of the 49-point
       decks; ``tests/test_sim_pool.py`` covers the worker count.
   * - 11
     - Direct setup and hold were held to 3 ps at unseen points, the bound
       of scaled tables.
     - medium
     - Direct constraint tables are held to 5 % or 2 ps.
     - ``adkin/gates.py`` prints the bound of every unseen point;
       ``tests/test_gates.py`` checks the bound on both sides of 40 ps.
   * - 12
     - A constraint table written in the wrong axis order reads back
       unchanged through our own parser.
     - medium
     - Axis order follows the shipped template; a test reads an asymmetric
       table back through OpenSTA.
     - ``tests/test_constraint_axis_order.py``: OpenSTA's library setup
       time at (D 320 ps, CLK 5 ps) and (D 5 ps, CLK 320 ps) is the entry of
       the written row and column, and a transposed table gives the other
       entry.
   * - 13
     - Our own off-grid delay and slew runs would repeat signoff's
       between-point runs.
     - medium
     - Delay and slew off the grid are left to signoff's ``arcs`` check.
     - Nothing to test; ``signoff run`` covers it.
   * - 14
     - Timed paths were held to 5 % or 3 ps; the bound is 10 % per path.
     - medium
     - 10 % per whole path.
     - Not built: ``plan:paths:playback``.
   * - 15
     - A correct near-zero setup or hold can fail signoff's check that
       disturbs it 30 % short, because the disturbance is below a step.
     - low
     - Watched; a 'tool:' row with what was seen if it happens.
     - Not met so far: the 12 setup and hold items of ``make signoff`` on
       the TT library and the CI sample all passed, and none fell on the two
       sample entries that are exactly 0 ps (``reports/constraints_tt.md``).
   * - R2-1
     - ``signoff/adkin.toml`` takes its corners from the locked file, which
       has TT only, so a committed FF, SS, held-out or scaled library with
       swapped tables would never be re-simulated.
     - high
     - Each committed library must sit under a signoff corner at its own
       process, supply and temperature; a library under no judged corner
       fails CI. Today only TT is committed and the locked TT corner judges
       it; the corner entry of each further condition set is added with its
       library.
     - ``python -m adkin corners`` in ``make test``;
       ``tests/test_checks.py`` plants an SS library under no corner.
   * - R2-2
     - ICGx1 disable constraints (ENA falls before CLK rises, GCLK stays
       low) have no output edge, so there is no reference, window or
       bracket, and a runt pulse on GCLK passes the pass test.
     - high
     - Every reference run of the clock gate uses the enabling edge far
       before CLK, and its clock-to-GCLK delay sets the bracket. A step
       whose edge must keep GCLK low passes only if GCLK stays below 10 % of
       vdd over the whole CLK high phase, and one whose edge must let the
       pulse through only if GCLK is within 10 % of vdd of its high rail
       1.1 reference settle times after the CLK 50 % crossing and stays
       above 50 % from then until CLK starts to fall (row G-1). ``verify.py``
       writes both tests again and judges the bracket ends and the
       verification points with them.
     - ``tests/test_latch_icg_pass.py`` (synthetic GCLK peaks of 0.069 and
       0.071 V through the deck, a pulse that falls back before CLK falls,
       a 90 % crossing 0.1 ps either side of the window's end, both
       writings of each test); the ICGx1 tables of ``make library``
       and their rows in ``reports/gates/tt_0p70v_25c.csv``; the probes
       behind the finding are ``tests/cases/review2/icgx1_ena_fall.sp`` and
       ``icgx1_ena_rise.sp`` (``reports/review2_probes.md``).
   * - R2-3
     - In a transparent latch the output follows D before the closing edge,
       so clock-to-output of the reference run is negative and depends on
       where D was placed, and hold passes even when the latch then loses
       the value.
     - high
     - The reference run and the bracket come from the D to Q delay. A step
       passes only if Q is within 10 % of vdd of its new rail at the closing
       edge (or one window after a late D edge) and stays beyond 50 % on
       that side until 200 ps plus the clock ramp after closing, so a late
       loss and a dip that recovers both fail. A hold run first brings Q to
       the value to be stored with a lead edge far before closing.
     - ``tests/test_latch_icg_pass.py`` (Q lost 1 ps inside and 1 ps after
       the stated time, a dip through 50 % that recovers, a bump at the
       closing edge of a hold run); the DHLx1 and DLLx2 tables of ``make
       library`` and their gate rows; the probes are
       ``tests/cases/review2/dhlx1_d_clk.sp`` and ``dllx2_d_clk.sp``.
   * - R2-4
     - Running the own constraint gates on every committed library in CI
       takes about twice the 60-minute limit at nine corners.
     - medium
     - ``make gates`` runs the gates in full where a library is made and
       writes ``reports/gates/<condition>.csv``. CI runs them in full only on
       the CI sample; for the committed libraries it checks the report's
       rows and digests (``make gates-check``) and bisects a fixed re-run
       list afresh (``make gates-rerun``).
     - ``tests/test_gate_reports.py``; ``make gates-check`` and
       ``make gates-rerun`` in ``make test``, timed in
       ``reports/ci_timing.md``.
   * - 2-1
     - Keying every gate row on all of ``adkin/`` made any edit there turn
       every report stale (16 core-hours to refresh nine condition sets),
       and the models and OSDI were not in the key.
     - high
     - Each row carries the digest of its point's own reference deck (the
       filled deck with the models, the prepared netlist and the OSDI file
       by name and content, and the ngspice version), the SHA-256 of
       ``measure.py`` and ``verify.py``, and that of the table's numbers.
       Folders are left out of the deck digest so that a clone elsewhere
       gives the same digest.
     - ``tests/test_gate_reports.py``: an edit to ``library.py`` leaves the
       rows fresh, an edit to ``measure.py``, a changed model file or a
       changed table value makes them stale, the same model file in another
       folder does not.
   * - 2-2
     - A 2×2 CI-sample constraint grid of 5 and 320 ps misses the
       unseen-point gate by 4 to 5 ps at 160 ps (the kit's tables as a
       stand-in), so CI would fail on every landing.
     - high
     - The CI sample's constraint grid is 5, 20 and 80 ps, which passes
       the gate between its points and fits the budget; the sample spans
       less than the full slew range and the README and
       ``reports/constraints_tt.md`` say so.
     - ``make gates-sample`` in ``make test`` (unseen points and
       verification on the freshly made sample).
   * - 2-5
     - A 0.5 ps re-run slack is below the final bisection bracket at large
       slews (about 0.7 ps at 240 ps), so a re-run on another host can fail
       a correct row.
     - medium
     - Each unseen-point row records its final bracket width, and a re-run
       must agree with its row within that width and still meet the bound.
     - ``tests/test_gate_reports.py`` (one bracket off passes, two off
       fail); ``make gates-rerun``.
   * - S-1
     - At 240 ps slews the final bisection bracket (1e-3 of the span) is
       1.6 ps, and both the table entries and a direct bisection sit up to
       one bracket on the safe side, so the unseen-point gate's 2 ps bound is
       mostly bisection resolution there. The TT library passes with 1.80 ps
       at D 240 ps, CLK 240 ps (DFFHQNx3 hold_rising fall_constraint); a
       re-run on another host that flips a last step could fail it.
     - medium
     - Fixed with row B-1 (issue 17). The bisection takes steps until its
       last bracket is at most 1 ps as well as below 1e-3 of the span, and
       fails a point that would need more than twelve. The widest
       ``bracket_ps`` of the committed gate reports is 0.687 ps (TT), 0.619 ps
       (FF) and 0.79 ps (SS). The 1.80 ps figure above is of the library
       before that change.
     - ``make gates-lib`` in ``make test``; the figures are in
       ``reports/constraints_tt.md``.
   * - S-2
     - At ngspice's default step limit (the 0.5 ps print step) 14 of 392
       reference runs and 3 steps aborted with "timestep too small" in the
       first runs of ``reports/constraints_tt.md``, most at
       the stop time with a last step of about one rounding unit, and the
       retry with the other initial state aborted at the same places. ngspice
       exits 1, so the whole deck fails and its table is left out.
     - high
     - The constraint deck runs with a 2 ps step limit, and its retry with
       1 ps and a stop 3 ps later. The delay and pin capacitance decks keep
       the default and have not aborted in any run so far.
     - ``tests/test_constraint.py`` checks both step limits in the rendered
       deck; no point of the TT run (5,096 transients) or the CI sample
       needed a retry.
   * - L-1
     - The shipped ASAP7 files leave out the ``;`` at the end of some lines
       (``area : 0.69984`` in the SEQ files' clock-gate cells, 37 lines in
       each INVBUF file, ``values (...)`` in the fakeram files). The parser
       of step 1 required it, so it failed on line 12202 of the SEQ RVT TT
       file; the header reader only worked because it cuts the file before
       the first cell.
     - medium
     - A ``;`` may be left out at the end of a line, as OpenSTA accepts, and
       is still required when more follows on the same line.
     - ``tests/test_liberty_parse.py`` (both sides of the rule);
       ``make roundtrip`` in CI and ``make roundtrip-all`` on every shipped
       file (``reports/liberty_roundtrip.md``).
   * - L-2
     - A bare value that starts like a number but is none (``0.29.16``,
       ``1ps``), or a table list entry that is no number (``"12.0, 1.3e-"``),
       was read as text and only failed later where a table was used; the
       writer could also write ``1ps`` bare and give a file that OpenSTA reads
       differently.
     - medium
     - The parser fails such a value at its line and column, the writer
       refuses it, and ``lib set`` quotes text that needs it.
     - ``tests/test_liberty_parse.py``, ``tests/test_liberty_model.py``,
       ``tests/test_liberty_edit.py``.
   * - L-3
     - Our parser takes about 14 times as long as OpenSTA's reader on the
       largest shipped file (figures in ``reports/liberty_roundtrip.md``), so
       the CI round trip of that file costs about a minute of the 60.
     - low
     - None. The parser is lark's LALR in pure Python and the time is in its
       lexer and parser loop; the files we write are under 0.1 MB.
     - ``make roundtrip-all``; CI time in ``reports/ci_timing.md``.
   * - K-1
     - The kit test compared the summed capacitance in farads with
       ``pytest.approx(rel=1e-12)``, whose default absolute tolerance of
       1e-12 is about 400 times the kit's 2.46e-15 F. With every capacitor
       line of the ``PM_`` sub-circuits dropped (138 of 400 for DFFHQNx1)
       pytest and both signoff runs passed while the delays fell by 3.8 to
       16.9 % (the fault draw of the review of step 1).
     - high
     - The sums are compared in ohm and fF with ``abs=0``, and the counts of
       R and C lines must match. Every other test was read for the same slip;
       one more was found (a pulse gap in seconds in ``tests/test_char.py``)
       and mended.
     - ``tests/test_kit.py``; fault ``kit_netlist_capacitors_dropped`` in
       ``signoff/adkin-ci.toml`` (patch
       ``tests/faults/kit_netlist_capacitors_dropped.patch``).
   * - K-2
     - The first D edge after ``.ic`` or the write cycle also recharges the
       stack nodes of the master's clocked inverter, so D rise capacitance
       came out 2.9 % above fall (0.5607 against 0.5447 fF) and 2.4 % apart
       between the two initial-state methods.
     - medium
     - The pin capacitance deck pulses the measured pin once unmeasured and
       measures the second pulse; rise and fall now agree within 0.03 % in
       both methods.
     - ``tests/test_char.py`` (the rendered pulse sequence, and D rise
       against fall with CLK low in ngspice); ``reports/pin_capacitance.md``.
   * - K-3
     - DFFHQNx3 was tabulated on DFFHQNx1's loads (0.72 to 46.08 fF), while
       the kit's DFFHQNx3 uses 1.44 to 92.16 fF, so a path with 60 fF on an
       x3 output was extrapolated and signoff's reference compared only 42
       of its 49 entries.
     - medium
     - Each cell's delay and slew tables take the index of the same cell in
       the shipped library (grid points only); a cell missing there is an
       error naming the file. The TT library was made again; the kit median
       is 3.93 % of 392 entries.
     - ``tests/test_library.py``; ``make signoff-lib``
       (``reports/ci_timing.md``).
   * - K-4
     - With ngspice's default Sparse solver the operating point of DFFHQNx1
       under the delay deck's ``.ic`` finds no solution at exactly 25 C and
       converges at 25.001 C. The retry method (``uic``) solves no operating
       point, and its one delay row agrees with ``.ic`` within 0.043 ps, but
       it had never made a table before.
     - medium
     - Every deck selects KLU, under which the operating point converges at
       25 C; a test fails a deck template without ``.option klu``.
     - ``tests/test_deck_stimulus.py``; ``make retry-row``
       (``reports/retry_path.md``, with the solver probe deck
       ``tests/cases/retry/dffhqnx1_op_solver.sp``).
   * - 2-4
     - A CI sample of DFFHQNx1 alone cannot be mapped (``$_NOT_`` left by
       ``dfflibmap``), so the mapping gate cannot run on it.
     - medium
     - The locked cell list of ``signoff/adkin-ci.limits.toml`` now holds
       INVx1, BUFx2 and NAND2x1 beside DFFHQNx1, and the sample holds all
       four on their own 7x7 indices. ``flop_to_port.v`` names DFFHQNx1 and
       BUFx2 only, so it maps with the sample.
     - ``make map`` in ``make test`` (the sample maps to BUFx2 1,
       DFFHQNx1 2, INVx1 1, NAND2x1 1).
   * - M-1
     - ``abc -liberty`` needs at least three combinational functions in the
       library. With the flops, INVx1 and BUFx2 it stops ("Library with only
       2 cell classes cannot be used"), so ``flop_to_port.v`` cannot be
       mapped with any library the plan's cells can make.
     - high
     - Closed. The specification added NAND2x1 and NOR2x1 to the locked
       cell lists. Both are characterised at TT, and ``flop_to_port.v`` is a
       registered NAND. The library without a third function class still
       fails with ABC's message.
     - ``tests/test_mapping.py`` (the refusal is a test of its own);
       ``make map`` in the ``.ci/run`` of issue 15 passed on the CI sample,
       its committed twin and the TT library.
   * - S-3
     - With CLK held low, SDFHx2 transients abort with "timestep too small"
       on solver noise of about 1e-10 V at its SE and CLK input nodes, at
       every step limit tried (4 of 16 ``.ic`` state combinations in the
       probe runs of 2026-12-20 behind ``tests/cases/sdfhx2/``).
     - high
     - The cell's description adds ``.option abstol=1e-10`` (100 pA, default
       1 pA) to its decks only; all 16 combinations then finish and the
       delays move by under 0.002 ps (``d_capture.sp``, same probe runs).
       The other cells' decks are unchanged byte for byte.
     - ``tests/test_deck_stimulus.py`` (options reach that cell's decks
       only, garbled options fail); the SDFHx2 runs of ``make library``.
   * - C-1
     - The combinational deck's retry starts the cell from power-up with one
       output window to settle, which a transparent latch does not finish.
       D to Q of DLLx2 at 20 ps and 2.88 fF came out 33.66 ps by the retry
       against 34.22 ps with ``.ic`` (33.83 and 33.97 ps after 1 and 5 ns of
       settling), so a point that falls back to the retry is about 0.5 ps
       fast.
     - low
     - None yet. No point of the TT run of ``make library`` failed or took
       the retry, so no table holds such a value. A longer settling time in
       the retry, or a retry that keeps ``.ic``, would mend it.
     - Probe runs of 2026-12-20 on that one point by both methods and with
       the longer settling; not in a test.
   * - 3-1
     - The step 2 constraint bracket (3 times clock-to-Q plus both slews on
       each side) ends 2.05 to 2.19 ps wide at SS 320/320 ps, wider than the
       2 ps verification step.
     - high
     - The bracket is clock-to-Q (D to Q for a latch, clock to GCLK for the
       clock gate) plus the larger slew on each side. An end judged the wrong
       way doubles its distance from the clock edge, at most three times, and
       then the point fails with both levels. A last bracket over 1 ps fails
       the point with its width. The TT constraint tables were made again
       with it (``reports/constraints_tt.md``).
     - ``tests/test_bisection.py`` (a last bracket of 1.0005 ps fails its
       width check and 0.9995 ps passes; the third doubling is the last),
       ``tests/test_constraint.py`` (the rounds of ``bisect_points`` with
       moved ends, an end moved past the run); the TT remake of issue 16;
       ``make bracket-ss`` (row B-1).
   * - 3-2
     - Training delay samples that leave 46.08 fF extrapolated lose the
       scaled inverter, so a scaled library cannot be mapped.
     - high
     - Not built yet: the training grid and the scaled libraries are
       release 2.
     - ``plan:scaling:training_samples``, ``plan:scaling:scaled_libraries``.
   * - 3-3
     - Committed training libraries would be re-simulated by signoff on
       every landing, and the CI sample's constraint tables were miscounted.
     - high
     - Not built yet: training samples are release 2. The CI sample now has
       four constraint tables (D ``setup_rising`` and ``hold_rising``, rise
       and fall).
     - ``plan:scaling:training_samples``; ``.ci/run`` timing in
       ``reports/ci_timing.md``.
   * - 3-4
     - A delay window scaled from TT by the clock-to-Q ratio misses the
       output's settling at SS.
     - high
     - Each cell's delay window at a condition set is one length for every
       slew and load: twice the longest 2 % settling time of its arcs in one
       probe transient per arc at the largest slew and load, with a 6000 ps
       window. A first version scaled the cell's own window law by one
       factor from the same probe; at TT it shrank DFFHQNx3's window at
       small loads below what the output needs (9 points failed the
       rail-shift test, the first at 5 ps and 0.72 fF), because the law's
       shape is not the output's, so it was dropped.
     - ``tests/test_window.py``; ``tests/test_window_settling.py`` (the SS
       decks of DFFHQNx1 at 5 ps, 46.08 fF and SDFHx2 at 5 ps, 92.16 fF
       against their 2 % settling time); ``reports/windows/<condition>.csv``.
   * - 3-5
     - The SIMPLE RVT FF file is a later release with its own
       operating-condition name and template loads, so a header check that
       compares operating conditions rejects it and leaves the FF library
       without NAND2x1 and NOR2x1.
     - low
     - The family header check compares units, thresholds, slew derate and
       nominal process, voltage and temperature only, ``kit.py`` names the
       SIMPLE file of each corner (the 2025 FF file by its own name), and
       every cell takes the index of its own tables.
     - ``tests/test_comb_cells.py``
       (``test_simple_ff_file_agrees_with_the_seq_ff_header``,
       ``test_operating_conditions_and_voltage_map_are_not_compared``).
   * - F-1
     - The flop constraint deck ramps the data over the index slew instead
       of slew/0.8. The CI sample's setup moves by up to 2.7 ps, pytest
       passes, and remaking the library and gate report clears the digests,
       because every own gate simulates with the same deck.
     - high
     - The flop, latch and clock-gate constraint decks are rendered through
       the project's run code and their control blocks stepped by hand, for a
       reference run and a bisection step, with unequal data and clock slews
       in both orders and both initial-state methods: each ramp, both 50 %
       crossings, the placed offset and the window, sample, hold-until and
       high-phase times.
     - ``tests/test_constraint_deck_stimulus.py``; fault
       ``constraint_deck_data_ramp_over_slew`` in ``signoff/adkin-ci.toml``.
   * - F-2
     - The unseen-point gate takes its table value from the nearest grid
       point. Pytest passes, and only the CI sample's wide intervals fail.
     - medium
     - The gate's own table value is checked in a gate run with the
       bisection replaced by hand values, on a table of unequal axes whose
       corners all differ, at the middle of the first and last interval of
       each axis in every pairing; ``bilinear`` is tested off the grid in
       both axes and in the last interval.
     - ``tests/test_gates.py``, ``tests/test_lookup.py``; fault
       ``unseen_point_nearest_value`` in ``signoff/adkin-ci.toml``.
   * - W-1
     - An edge with only one of its delay and transition tables was dropped
       from the written library without a word.
     - medium
     - The writer fails naming the cell, the pins, the ``when`` and the
       missing table.
     - ``tests/test_library_latch_icg.py``
       (``test_edge_with_one_of_its_tables_fails``,
       ``test_when_edge_with_one_of_its_tables_fails``).
   * - W-2
     - A pin whose arcs from one related pin mix ``when`` and plain arcs got
       no unconditioned group and no error.
     - medium
     - The writer fails naming the cell and both pins.
     - ``tests/test_library_latch_icg.py``
       (``test_when_and_plain_arcs_from_one_related_pin_fail``).
   * - W-3
     - A pin with a plain constraint table and ``when`` tables of the same
       timing type got two unconditioned groups.
     - medium
     - The writer fails naming the cell, pin, timing type and related pin.
       The cell description does not yet refuse such entries when it is
       read, so the error comes when the library is written.
     - ``tests/test_when_tables.py``
       (``test_when_and_plain_constraints_of_one_type_fail``).
   * - N-1
     - NOR2x1 with both inputs low fails gmin and source stepping at the
       default abstol (1 pA). ngspice falls back to a transient operating
       point, a 7-point deck took about 500 s, and one point ended short.
     - medium
     - The cell's description adds ``.option abstol=1e-10``, as SDFHx2's
       does (row S-3). A one-point deck then took 0.22 s against 8.7 s, with
       the same delays to seven digits.
     - The NOR2x1 run of issue 15 (196 transients, none failed);
       ``tests/test_deck_stimulus.py`` (options reach that cell's decks only).
   * - P-1
     - The pin-capacitance write cycle pulsed the clock high for every cell,
       so DLLx2 (enabled by ``!CLK``) was closed and reopened instead of
       opened and closed. Retry path only.
     - low
     - The write pulse follows the clock's active edge: for DLLx2 CLK idles
       high, falls and rises again, then takes the state's level. Every
       other deck renders byte for byte as before. One DLLx2 run with the
       write cycle gave the ``.ic`` values to six digits.
     - ``tests/test_pin_cap_clock.py``.
   * - P-2
     - The probe decks under ``tests/cases/`` included the kit by an absolute
       path and needed a hand-made ``.spiceinit``.
     - low
     - ``make probe-env`` links the kit's models to ``build/models`` and
       writes ``.spiceinit`` from ``$PDK_ROOT``, and the decks include
       ``build/models``. All ten probe decks ran by hand from the root.
     - ``tests/test_probe_decks.py``.
   * - M-2
     - No real Yosys run ends with a ``$_`` cell left: ``dfflibmap`` stops on
       a flop it cannot map (an asynchronous clear), so the one-cell limit of
       the mapping gate's judge is tested on counts only. A ``bufif1``
       tristate and a flop initial value map without a warning.
     - low
     - None. The asynchronous clear fails through Yosys's stop and a design
       with a memory leaves ``$memrd`` and ``$memwr_v2``, which the judge
       catches. ``flop_to_port.v`` holds no tristate and no initial value.
     - ``tests/test_mapping.py``
       (``test_flop_with_asynchronous_clear_fails``,
       ``test_memory_left_in_the_mapped_netlist_fails``,
       ``test_one_internal_cell_left_fails``).
   * - I-1
     - DFFHQNx1 D ``setup_rising`` ``fall_constraint`` at TT was 1.7 to 3.2 ps
       optimistic against an independent write-cycle run (19.43 against
       21.86 ps at D 160 ps, CLK 20 ps). Cause: after ``.ic`` the operating
       point leaves DFFHQNx1's master keeper node (``n_m16_d``, between NM16
       and NM17) at its leakage level, 0.67 V, where a clock pulse leaves
       0.18 V. When CLK rises the node shares charge with the master node
       that D falling must pull up, so the flop stores faster than it ever
       does in use. DFFHQNx3 moved the same way (2.2 ps), hold fall by about
       1.2 ps, and SDFHx2 did not move. Neither the 2 ps step limit nor the
       measurement was the cause.
     - high
     - Constraint runs start from a write cycle and retry from the operating
       point (``init_methods`` in ``adkin/constraint.py``). The same check on
       the latches and the clock gate, through the project's bisection with
       a write cycle added, found DLLx2's keeper stack node ``n_m13_d`` at
       0.67 V against 0.16 V: D-falling setup 2.1 ps (160/20) and 2.3 ps
       (320/320) optimistic. With the pass test before row G-1 the ICGx1 ENA
       tables moved by 0.34 to 0.72 ps (``n_m17_d`` on the enabling edge,
       the nodes after NM2 and NM4 on the disabling one), and DHLx1 by at
       most 0.11 ps. The ICGx1 probe decks with a write cycle
       (``tests/cases/second_sim/icgx1_ena_*.sp``, the rising one with the
       window of row G-1, run on 2026-12-21; the falling one run for this
       row) switch at 42.194 and 34.168 ps at 20/20 ps, against 42.223 and
       34.572 ps from the operating point. The table (ICGx1's remake of
       2026-12-21) holds 42.107 and 34.333 ps, the first 0.09 ps short because the
       constraint decks' 2 ps step limit lengthens the window by that much
       (a listed miss in ``tests/test_latch_icg_pass.py``). The latch and
       clock-gate decks gained a write cycle (their old retry changed only
       the step limit), and every TT constraint table was made again.
     - ``tests/cases/second_sim/`` (hand-written decks with a write cycle,
       both points, default step and 2 ps limit; the DLLx2 deck gives 39.02
       and 14.89 ps from its write cycle against the remade table's bisection
       at 39.09 and 15.55 ps, and 36.99 and 13.11 ps from the operating point);
       ``tests/test_constraint.py``
       (``test_write_cycle_start_fails_a_setup_that_ic_passed``: the step
       20.5 ps before the clock passes from ``.ic`` and fails from the write
       cycle; ``test_flops_start_from_a_write_cycle_and_the_others_from_ic``).
   * - I-2
     - The settled test accepted an output 2 % short of its rail at the
       window's end, which can cut a slew by 5.3 %. DHLx1 CLK to Q
       ``rise_transition`` at 80 ps and 46.08 fF ended 1.5 mV short and read
       2.61 ps (0.63 %) below an independent run.
     - medium
     - The delay decks measure the slew's end point again with the swing
       taken to the rail, and a point whose rail moves that end point by
       0.5 % of the slew or more fails. DFFHQNx1 and DHLx1 failed it at their
       heaviest loads and got longer windows (30 ps per fF, from 18). Their
       ``rise_transition`` moved by up to 3.77 ps (0.92 %) at 5 ps and
       46.08 fF; no other cell's table moved.
     - ``tests/test_measure.py``
       (``test_rail_moving_the_end_of_the_slew_by_half_a_percent_fails``),
       ``tests/test_deck_stimulus.py`` and ``tests/test_comb_cells.py`` (the
       rail levels by hand); ``python -m adkin lib compare`` of the TT
       library before and after.
   * - I-3
     - The retry of a failed constraint point used the other initial state,
       which after I-1 is the biased one: in the first remake at TT, four
       latch points whose write-cycle run stopped with "timestep too small"
       at its very end took their values from the operating point. For the
       latches and the clock gate that retry had only changed the step
       limit. Four SDFHx2 SE points stopped at the SE ramp from both starts,
       which left two tables out.
     - medium
     - The retry repeats the write cycle with a 1 ps step limit
       (``write_fine``), and the operating point is not used for
       constraints. The failing SDFHx2 point ran clean at 1 ps by hand, and
       the second remake wrote every table. A deck whose ngspice run exits
       non-zero still loses all its points, also those that printed an ok
       status before the stop; that is kept, because the exit status is the
       only sign of a stop after the last status line.
     - ``tests/test_constraint.py``
       (``test_the_retry_is_the_write_cycle_stepped_at_1_ps``,
       ``test_every_constraint_run_starts_from_a_write_cycle``); the second
       ``make library`` of issue 16 (no point failed).
   * - B-1
     - The bisection took a fixed ten steps, so a span over 1024 ps left a
       last bracket over 1 ps and failed the point. DFFHQNx3 D
       ``setup_rising`` ``rise_constraint`` at SS 320/320 ps spans 992.66 ps
       (last bracket 0.969 ps), so a reference delay 9 % longer or a doubled
       end at 320 ps would have failed the point.
     - medium
     - The step count is the least that brings the step below 1e-3 of the
       span and the last bracket to 1 ps, at most twelve (4096 ps). No TT
       point spans more than 879.46 ps and no SS point more than 992.70 ps,
       so every table of both keeps ten steps; the widest SS last bracket is
       0.969 ps.
     - ``tests/test_bisection.py``
       (``test_span_just_over_1024_ps_takes_an_eleventh_step``,
       ``test_span_beyond_the_step_limit_fails_before_any_run``),
       ``tests/test_constraint.py``
       (``test_span_over_1024_ps_takes_an_eleventh_step``),
       ``tests/test_bracket_point.py``; ``make bracket-ss``.
   * - W-4
     - The window probe runs only the first side state of an arc, its 2 %
       band is one-sided (an overshoot past the final level would go
       unseen), and at points other than the probe point the margin over
       the settling time is larger but not measured.
     - low
     - None. The other side states of ICGx1 and the latches switch the same
       output stage, CMOS outputs of these cells do not overshoot their
       rail, and every delay point still passes the 2 % settled test and
       the 0.5 % rail-shift test or fails.
     - ``tests/test_window_settling.py`` (settling against the window at
       5 ps and the largest load at SS); the rail-shift test of every point.
   * - N-2
     - The first line of each prepared netlist names the command that wrote
       it: ``python -m adkin netlists`` when ``char`` prepares it and the
       whole ``make netlists`` command line otherwise. The cache key and the
       gate digests hash the whole file, so decks keyed while the other line
       stood miss the cache. The SS constraint batch ran under both lines
       (``make signoff-ci`` rewrote them in between), and 3,173 of its decks
       were found again only by a one-off lookup under the other line.
     - medium
     - Fixed in issue 18. ``python -m adkin netlists`` now writes the same
       first line as ``char``, the gates and the gate-report check, whatever
       its arguments. Those three always wrote the plain line, so no cache
       key and no gate digest changed, and no gate report was made again.
     - ``test_netlists_command_writes_what_char_writes`` (both ways of
       preparing INVx1 leave the same bytes; it fails on the code before
       the fix).
   * - T-1
     - The temperature report reads three libraries by role (−40, 25 and
       125 C). One given in the wrong place, or a copy whose header was not
       re-stated, would give a report with the trend reversed or flat.
     - medium
     - Each library's ``nom_temperature`` and ``nom_voltage`` must equal the
       condition it is read as, and the three must hold the same cells,
       kinds, pins, tables and indices, or no report is written.
     - ``tests/test_temperature_trend.py`` (wrong header condition, wrong
       order, missing header item, mismatched index, a table at one
       temperature only, a cell of another kind).
   * - R-1
     - At tt_0p63v_m40c the ICGx1 window probe with ENA moved (320 ps,
       46.08 fF) stops with "timestep too small" at ``xdut.n_m9_g`` from
       ``.ic`` (at 9.39 ns) and from the write cycle (at 17.18 ns), about
       3 ns after the last edge (the probe-only run of 2026-12-21, and
       the same times to four digits in ``make
       library-tt_0p63v_m40c WORKERS=7`` of 2026-12-21). In the probe-only
       run Gear integration and a 2 ps step limit stopped the same way.
       ICGx1 would have had no window there, so no delay table.
     - high
     - A third rung on the delay, slew and probe decks: the write cycle at
       ``abstol=1e-10`` (NOR2x1's and SDFHx2's own setting), which runs
       clean (the three tries took 127.2 s in ``make
       library-tt_0p63v_m40c``). At tt_0p63v_25c the BUFx2 probe and two points of
       one ``comb_delay`` row stopped the same way at ``xdut.n_m0_g`` and
       took their values from this start; signoff's ``arcs`` judges them. Without a ``--retries`` count every deck now runs
       each of its initial states once. The ``.ic`` and write decks are
       byte for byte as before, so no cache key, table or gate row of TT,
       FF or SS changed.
     - ``test_icg_probe_at_0p63v_m40c_runs_on_the_last_rung`` (the last
       rung runs, and its CLK rise agrees within 0.05 ps with the unmoved
       probe at the default abstol); the ladder tests of
       ``tests/test_sim_pool.py``; the three-rung deck text in
       ``tests/test_window.py``.
   * - R-2
     - The retry report described two starts and said no characterisation
       had needed a retry, but the FF and SS kit-corner runs of issue 17
       took 51 points from a later start, and a third start
       (``write_abstol``) now exists. Its one row (DFFHQNx1 CLK to QN at TT)
       never needs a retry, so no point that took a later start's value is
       compared with another start.
     - low
     - The retry row runs and compares every start of the ladder against
       ``.ic``, figure by figure at 0.1 ps, and fails before any run if the
       ladder changes without the report's text. The points that took a
       later start stay uncompared; a run of those points from the third
       start would compare them with the second.
     - ``tests/test_retry_check.py``; ``make retry-row`` of 2026-12-21
       (largest difference from ``ic`` 0.016 ps for ``write``, 0.026 ps
       for ``write_abstol``).
   * - R-3
     - At tt_0p63v_m40c the operating point of the ``.ic`` start fails in
       gmin and source stepping at every clock-to-output point of the
       flip-flops and latches, every D to Q point of DHLx1, every point of
       ICGx1's arc with ENA moved and every point of BUFx2 (``make
       library-tt_0p63v_m40c WORKERS=7`` of 2026-12-21). Those values come
       from the write cycle, and 40 of BUFx2's 49 delay points and its
       probe from the third start, whose first two stop at
       ``xdut.n_m0_g``. No point there has a ``.ic`` value to compare with.
     - medium
     - None in the method: the ladder is the designed path, and a failed
       start costs about 2 s a point. Signoff's ``arcs`` judges BUFx2's
       values at that corner with its own benches and starts. It cannot
       run the flip-flops, latches and ICGx1 there (row O-1), whose values
       only ``make delay-rerun`` simulates again.
     - ``make signoff-lib`` in ``.ci/run`` (``arcs`` of BUFx2 at
       tt_0p63v_m40c); ``make delay-rerun``; ``reports/held_out_0p63v.md``
       gives the retry counts per cell.
   * - O-1
     - At tt_0p63v_m40c signoff's own benches find no operating point for
       the six storage cells: ngspice reports a singular matrix and
       "Transient op failed, timestep too small" in 9 of the 17 transients
       of DFFHQNx1's first ``arcs`` deck, and in 13 of 17 on signoff's
       retry at abstol 1e-8. ``arcs`` errors on DFFHQNx1, DFFHQNx3,
       SDFHx2, DHLx1, DLLx2 and ICGx1 and judges none of their tables
       there, and ``logic`` errors on SDFHx2 and ICGx1 (one-corner signoff
       runs of 2026-12-21, ``taskset -c 0,1``). In hand runs of a copy of
       that deck, ``rshunt`` of 1e9 to 1e11 ohm on every node lets it
       converge and 1e12 ohm does not. Such a shunt would pull every node
       without a DC path toward ground, the floating nodes of the clocked
       stacks among them, whose starting level moved DFFHQNx1's D-falling
       setup by 2 to 3 ps at TT, so it is not configured.
     - high
     - The items stand on ``signoff/pending`` as ``tool:`` rows, which
       ``make pending`` accepts only for a bench's ``run`` item of one
       named cell. ``make delay-rerun`` simulates one point of each of
       those cells' first delay arc again (320 ps and the least load, all
       four tables within 0.1 ps), and the gate report of tt_0p63v_m40c
       shows each cell storing at its tabulated setup and hold at three
       diagonal points of every constraint table. Neither is
       independent of our decks, and nothing checks those tables between
       grid points at that condition.
     - ``make delay-rerun`` and ``make pending`` in ``.ci/run``;
       ``tests/test_delay_rerun.py`` (the re-run list equals the
       ``tool:`` rows, swapped edges fail); ``tests/test_checks.py``.
   * - G-1
     - ICGx1's enabling-edge pass test left GCLK delay unbounded. Tables
       of 6b1db6f were up to 16.2 ps optimistic against their remake.
     - high
     - GCLK must be near its rail 1.1 reference settle times after CLK.
       Tables remade.
     - Verification rows, ``tests/test_latch_icg_pass.py``
