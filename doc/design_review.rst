Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and the change of the extraction and the replica made in the first issue was read again by one fresh reviewer with the requirements and the change. Each row names the test or run that covers it, or says that nothing covers it yet; every row not covered yet also stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The kit median at tt cannot pass: the shipped tables are OpenRAM analytical placeholders, and the simulated stages alone exceed them.
     - high
     - The kit-median check runs and reports pooled and per-table medians; a corner that misses is left out of the library and listed with its error.
     - ``report::tests`` (median just inside and just past the bound, pooled in both orders); the run report ``reports/kit_median_tt_025C_1v80.md``; the output-stage transition at 1.72 fF against a hand calculation (``pins`` tests).
   * - 2
     - The replica left out what sets ``s_en``: the second replica cell on ``rbl_bl``, the 32 sense amplifiers on ``s_en``, the 44 flops on ``clk_buf``.
     - high
     - The replica is reduced from the whole extracted source by explicit rules, so every terminal of a path net stays; ``axle replica`` compares the terminal count of each path net with the kit's SPICE.
     - ``extract::tests`` (short-counted, garbled and matching netlists); the check in ``axle replica`` on every run. The replica against the full column, built by connectivity (``column::tests::a_device_on_a_path_net_is_kept_and_one_two_nets_away_is_not``), at the unseen point of every corner that gets a library (ff_n40C_1v95 in CI), both scenarios, in every main job (``reports/unseen_ff_n40C_1v95.md``; tt_025C_1v80 once, run 76ebc524f783), and at ff by ``replica_and_full_column_agree_at_the_unseen_point_at_ff`` in ``tests/decks.rs``.
   * - 3
     - dout returns to zero; a ``cell_fall`` after the falling edge finds no edge; the first read of a deck differs.
     - high
     - Windowed measures; the return to zero is a ``rising_edge`` arc; each measured read follows an unmeasured read of each value; every deck checks that dout is low while the clock is high.
     - ``measure::tests`` (no edge in a window is an error); ``deck::tests`` (swapped edge, dout high while the clock is high); the tt run report, whose every point shows dout rising after the falling edge and falling after the rising edge.
   * - 4
     - The doubled pull-down at L = 0.30 um is outside the model's bin and stops ngspice.
     - high
     - A model-bin error is an error, never a catch. The fault is planted as a series stack of two devices of the cell's own size.
     - ``measure::tests`` on ``tests/cases/measure/model_bin.log``; the ``[[fault]]`` ``doubled_pulldown`` of ``signoff/sram1k_sample.toml`` (``tests/faults/doubled_pulldown.patch``), which fails the paired point at ff on the split (516 against 1,240 mV on port 0) with every measure triggered. At tt the planted replica did not read at all on port 0 (dout never rose), so the fault there fails on a missing edge, not on a value, and the paired point runs at ff.
   * - 5
     - Setup at the pin is negative, so a search from 0 passes at both ends.
     - high
     - Not built yet (setup and hold are the next issue).
     - Not covered yet.
   * - 6
     - The planned coupling proof compared lines that never move; forcing a bitline writes the victim.
     - high
     - The neighbouring columns are the ones whose lines couple most to the victim in the extraction; aggressors are set only through stored data. The tile's coupling table is in the extraction summary.
     - ``build/extract/summary.md`` (tile table); the deck pair at the lowest corner: not covered yet.
   * - 7
     - OpenSTA reads the constraint sigma but does not apply it.
     - medium
     - Not built yet (LVF comes with Monte Carlo).
     - Not covered yet.
   * - 8
     - ``signoff`` reads every dout bit, and its arcs check on a netlist with the read path does not fit a session.
     - high
     - The CI configuration uses ``signoff``'s last resort (``bench`` and ``reason``) with the unseen-point check against the full column.
     - The bench ``unseen`` (``axle unseen``) in both configurations, held by the spec row ``unseen_error_ratio``. The timed ``signoff run --only logic,arcs`` on the macro view: not covered yet (``axle:macro_view``).
   * - 9
     - Setup and hold by bisection on replica decks cost about 2,340 transients a corner.
     - high
     - Not built yet.
     - Not covered yet.
   * - 10
     - Monte Carlo did not fit; read-window decks were to stand in for full cycles.
     - high
     - Measured at tt: a read measured straight after the operating point agreed with the two-cycle read within 0.6 ps on port 0 and came out 566 ps early on port 1, so every table uses the two-cycle deck.
     - The comparison run recorded in ``doc/budget.md``. Monte Carlo: not covered yet.
   * - 11
     - CI recounted at about 76 minutes with no rule for what leaves CI.
     - high
     - The budget is kept in transients per deck and measured cost in ``doc/budget.md``, with a unit test on the dry-run count.
     - ``deck::tests::ci_fits_its_hour``.
   * - 12
     - A fault that re-characterises in a copy takes hours.
     - medium
     - Each fault's command is one small own test.
     - The ``worst_as_min`` fault runs ``cargo test --release --lib worst::``.
   * - 13
     - Shared model cards without ``nrd``, ``nrs`` and ``delvto`` make the sense amplifier 7 to 12 % fast.
     - high
     - Every M line carries what the kit's subcircuit sets outside its card, from the subcircuit's own parameters at the key's l, w and nf; cards are keyed by device, l, w, nf and corner, and the bin is picked as ngspice picks it (method notes, Shared model cards).
     - ``cards::tests::a_card_carries_the_subcircuit_parameters``; the card check of every key at every corner that a run simulates, now over the full column's netlists too; ``cards::tests::planted_cards_fail_the_check`` (``nrd`` dropped). The set-up of each level in the kit's form and on the cards is in ``doc/budget.md``.
   * - 14
     - A small comparison could not see a wrong shared card.
     - high
     - The check is generated from the netlists AXLE writes and compares on current, off current (gmin 1e-15) and gate charge of every key at every corner to 1e-6; a card the check has not covered is an error. The probe of each mismatch term at +1 sigma comes with Monte Carlo.
     - ``cards::tests::planted_cards_fail_the_check`` (threshold 150 mV low, L = 0.08 um on the L = 0.15 um card, ``nrd`` dropped: each fails, unmodified cards pass); ``cards::tests::a_card_that_was_not_checked_is_refused``; the full column's keys are bound and checked with the replica's (21 keys, none new); the mismatch probes are on the pending list (``axle:monte_carlo``).
   * - 15
     - A shared card draws its mismatch once for every device on it.
     - high
     - Not built yet.
     - Not covered yet.
   * - 16
     - ``signoff``'s arcs check reads every bus bit on its own, about 495 transients a corner.
     - high
     - As row 8; ``axle:tool:arcs_per_bit`` in ``signoff/pending`` says what was seen.
     - As row 8.

Review of the change to extraction and replica
----------------------------------------------

The change: the replica is reduced from the extracted blocks instead of assembled from leaf cells, the bit cell array is built from tile unit cells, the decks start from an operating point with the clock low, and the return to zero takes the earlier scenario.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The whole-macro extraction did not finish in 20 minutes (the quoted 111 s was without Magic's hierarchical adjustment, which double-counts capacitance).
     - high
     - Blocks are extracted one by one (under two minutes on two workers) and the array is built from the tiles; the bank and macro wiring is not extracted and stands on the pending list.
     - ``.ci/run`` time; ``extract::tests::small_block_and_tile_extract``.
   * - R2
     - The return to zero judged as the earlier scenario breaks the requirement of max(A, B).
     - high
     - Kept: the return to zero is a hold margin, and the earlier value is the safe one for hold (case 1 of issue 6 asks for the least). The choice is written in each Liberty file and in the method notes.
     - ``worst::tests`` (both senses, both orders).
   * - R3
     - The clock-low operating point breaks the requirement of a clock-high one; the sense amplifier latch can settle either way; dout low while the clock is high was never checked.
     - medium
     - The clock-high operating point has no solution with the lines precharged (measured). The latch, the cells and the control flops are held by ``.ic`` through the operating point and measured right after it, the measured read follows one read of each value, and every point checks that dout is low while the clock is high.
     - ``deck::tests::each_criterion_fails_just_past_its_limit``, ``deck::tests::a_start_state_just_past_its_band_is_a_deck_error``; the functional check of every run.
   * - R4
     - The selected wordline's terminal count was not checked.
     - medium
     - Added to the path nets of ``axle replica``.
     - The check in ``axle replica`` on every run.
   * - R5
     - A storage node lost in the reduction dropped its ``.nodeset`` silently.
     - medium
     - A kept cell whose storage node is gone is an error.
     - The check in ``replica::build`` on every run; no planted case yet.
   * - R6
     - A capacitor whose node name does not resolve goes to ground silently.
     - medium
     - Not fixed yet.
     - Not covered yet.
   * - R7
     - The terminal count cannot catch a wrong merge.
     - medium
     - The replica against the full column (unmerged) is the check.
     - The unseen-point rows of each scenario's replica against its full column, in every main job.
   * - R8
     - The decoder gates fought the sources that drive the read rows.
     - low
     - The decoder is left out explicitly.
     - ``replica::build``.
   * - R9
     - One window per name bounded every point by the earliest edges.
     - low
     - Windows are per point.
     - ``measure::tests::a_window_at_one_point_leaves_the_others``.

Operating limits and the new CI sample
--------------------------------------

These rows come from the review of the plan after the macro was found not to read at ss and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 17
     - The doubled pull-down is no longer caught at tt: the read is timed by the replica column and the delay chain, and halving the victim's current stretches only the last 0.10 ns of 4.80 ns.
     - high
     - The paired replica and full-column point compares the split at the sense amplifier inputs when ``s_en`` crosses 50 % within 5 % as well as the delays.
     - ``replica_and_full_column_agree_at_the_unseen_point_at_ff`` on a clean copy and under ``tests/faults/doubled_pulldown.patch`` (the ``[[fault]]`` ``doubled_pulldown``): the split falls from 1,240 to 516 mV on port 0 and from 1,531 to 855 mV on port 1, and the rise transitions miss too, while the read delays stay within 5 %.
   * - 18
     - Monte Carlo at tt fed no library, because tt is left out on the kit median and the lowest corner does not read.
     - high
     - Not built yet. Monte Carlo runs at ff_n40C_1v95, the corner whose library CI writes.
     - Not covered yet: no issue holds Monte Carlo yet, and ``axle:monte_carlo`` stands in ``signoff/pending``.
   * - 19
     - The budget rows added to 67 minutes, and the dry-run test compared against typed-in rows.
     - high
     - Not built yet. The dry-run test must count the real deck plan at the measured cost per transient.
     - Not covered yet: issue 9 rewrites ``ci_fits_its_hour``.
   * - 20
     - The functional verdict depends on the clock-high time, and ``min_pulse_width`` and ``minimum_period`` were undefined.
     - high
     - The criteria of the functional check are fixed (``reads_zero``, ``reads_one``, ``returns_to_zero``, ``latch_restored``) and each is measured at the corner's stated phases. A corner that fails is checked again at four times its high time, and its report says "never restored" or "restored only with N ns high". That recheck found scenario A restored only with 56 ns high at ss_100C_1v60 and ss_150C_1v60 (14 ns failed), and ss_n40C_1v60 and ss_n40C_1v40 never restored, so the high times of the two hot corners were lengthened (method notes, Functional check). The minimum period and pulse width are not built yet.
     - ``deck::tests::each_criterion_fails_just_past_its_limit``; ``flow::tests::restored_only_with_the_longer_high_time``, ``never_restored_when_it_fails_at_both``, ``a_recheck_without_a_verdict_is_an_error`` and ``the_recheck_phases_have_four_times_the_high_time``; the release check ``reports/check_sram1k_ca3d0de1259a.md`` (run ca3d0de1259a). The minimum period and pulse width: not covered yet (issue 4).
   * - 21
     - The lowest-VDD bisection checked neither end, so it could report 1.95 V without one passing run.
     - medium
     - Not built yet.
     - Not covered yet: issue 11 builds the search with its tests on synthetic functions.

Cases from the second review of the plan (issue 6)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 6.1
     - The return-to-zero delay is the hold margin of the capturing flop, but was to be written at its largest value, and a shorter low time leaves the bitline less discharged, so dout falls sooner.
     - high
     - The return to zero takes the earlier of the two scenarios. The case holds for the low time: at tt_025C_1v80, middle point, a low time of 5.3 ns instead of 6 ns brought the return to zero 73 and 90 ps earlier in scenario A (ports 0 and 1) and 28 and 40 ps earlier in scenario B. The least over every permitted low time is not built: it needs the minimum pulse width.
     - ``worst::tests::early_arc_takes_the_smaller``; the low times: not covered yet (``axle:return_to_zero_low_time``).
   * - 6.2
     - The derate that stands in for the ignored setup sigma multiplies the setup value, which loosens a negative setup (a 1.15 late derate on -200 ps gives -230 ps where 3 sigma of 10 ps asks for -170 ps), and the derate file refuses to load in POCV mode, where OpenSTA ignores the constraint sigma too.
     - high
     - Not built yet. The rule is written in the method notes: the stand-in is an additive margin of 3 sigma per pin and table point in the setup values that OpenSTA reads, in both modes, tested on a negative setup.
     - Not covered yet: ``axle:lvf`` and ``axle:setup_hold`` stand in ``signoff/pending``.
   * - 6.3
     - Nothing limits the clock's high and low times, and the minimum period has no measurement, so a clock that is high for too short a time to decode and precharge passes OpenSTA.
     - high
     - Not built yet. The rule is written in the method notes: ``min_pulse_width`` high and low and ``minimum_period`` per clock and corner, each searched on the read path and on a write path with back-to-back opposite data.
     - Not covered yet: issue 4 builds them; ``axle:minimum_period`` stands in ``signoff/pending``.
   * - 6.4
     - The sigma and the derates describe one cell, while each dout bit reads any of 256 cells, so about 0.135 % of the cells of every die lie past a 3-sigma late bound.
     - high
     - Not built yet. The rule is written in the method notes: variation of the cell is kept apart from variation shared by a bit's words, and the written sigma and late derate come from the slowest of 256 cells per dout bit, checked against a sampled maximum.
     - Not covered yet: ``axle:sigma_per_bit`` stands in ``signoff/pending``.
   * - 6.5
     - The Monte Carlo step counted for CI needs more than 48 minutes, and decks that stop before the rising edge give no return-to-zero sigma.
     - high
     - Not built yet. The rule is written in the method notes: CI runs 10 replica samples of the worse scenario; a release runs 50 samples of both scenarios with decks that go on through the return to zero; the budget test counts them.
     - Not covered yet: ``axle:monte_carlo`` and ``axle:budget:dry_run`` stand in ``signoff/pending``.
   * - 6.6
     - The kit-median gate cannot be met at tt, because the shipped tables are placeholders, so CI could never be green and no release could be cut.
     - high
     - CI can be green: a corner whose model misses the gate is left out of the library and stands on the pending list by name with its measured error, and the main job fails when a corner left out is not listed. A release stays blocked while the tt row stands, and a better model cannot clear it; no owner of the specification can be asked from here, so the row states the cause.
     - The tt run report ``reports/kit_median_tt_025C_1v80.md``; the pending check at the end of every main job.

Read margin (issue 17)
----------------------

These rows come from the review of the plan's operating limits after the hot corners were found to read only from 20 and 42 ns high.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 22
     - The margin was the latch split on the winning side, but at the 20 ns boundary of ss_100C_1v60 the split is about 50 mV the wrong way and the read still wins, so the rule rejected a working read for any sigma.
     - high
     - A sample's margin is the series offset at the sense amplifier's ``sa_bl`` input that makes it fail the whole sequence, found by bisection to 1 mV, so the latch's flip point is inside it.
     - ``margin::tests`` (bisection on synthetic thresholds); the benches without mismatch at ss_100C_1v60 with 18 and 20 ns high (``reports/margin_ss_100C_1v60_nominal_18ns.md`` and ``_20ns.md``) against the replica's check at the same phases. The boundary search on the bench is not built; both high times are simulated.
   * - 23
     - The offset was bisected on the latch node, downstream of the restore devices, so their mismatch moved nothing, the return to zero had no statistical margin, and a sample that never restores stopped the study.
     - high
     - The bench holds the mechanism (sense amplifier, isolation devices, mux pair, bitlines with their load and cells, precharge), driven by the replica's own waveforms; a sample fails on a wrong value or on dout not back below 10 % of VDD; a sample that fails at zero offset or does not bracket is a failing sample.
     - ``margin::tests::no_bracket_and_a_failure_at_zero_are_failing_samples``, ``the_bench_keeps_the_mechanism_and_drives_the_rest``; the committed check logs of ss_100C_1v60 at 18 and 20 ns (``flow::tests::the_hot_boundary_logs_fail_at_18_ns_and_read_at_20_ns``). A committed log of a failing Monte Carlo sample: not covered yet, because no sample has failed at a corner where the margin ran.
   * - 24
     - 4.2 sigma per tail gave 99.66 % over 256 read paths, and a margin at 4.2 sample sigma may be only 3.85 true sigma.
     - medium
     - 4.47 bounds of sigma, the bound being the upper 95 % confidence bound (1.09 and 1.20 times the sample sigma at 200 and 50 samples); no failing sample; the least sample within 3.3 bounds of the mean.
     - ``margin::tests`` (the rule just inside and just past 4.47, one outlier past 3.3, the least judged in both orders, the bound factor against the chi-square table, equal margins).
   * - 25
     - The kit-SPICE column could not serve as the second simulation of the hot boundary, so a factor of 2 went unseen.
     - high
     - The replica's boundary must agree with the full column's within a factor of 1.4; until then ss_100C_1v60 and ss_150C_1v60 stay out of the library, and a corner whose pending row says it reads only nominally gets no library even when its margin passes.
     - Not covered yet: the full column is built, but its boundary at ss_100C_1v60 is not searched (``axle:margin:full_column_boundary``). The libraries left ``lib/`` and the release configuration.
   * - 26
     - The margin bench had no measured cost, and the pulse-width search sat in no budget row, which took CI to about 70 minutes.
     - medium
     - The search is a release step; CI runs 50 samples of one read path at ff_n40C_1v95 at the characterisation phases, which are the written ``min_pulse_width``; the cost of a sample is measured and counted by the budget test.
     - ``deck::tests::ci_fits_its_hour`` with the measured cost of a sample; the clean-clone run in ``doc/budget.md``. The search and the check one step below it: not covered yet (``axle:minimum_period``).

Review of the read margin change
--------------------------------

The change: the margin benches cut from the replica and driven by its check deck, the search in the deck's control language replayed in Rust, the rule, the DC threshold spread, ``min_pulse_width`` at the characterisation phases, and the flow's gate. One fresh reviewer read it with the issue and the architecture's operating limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - M1
     - The library gate in CI rests on one of the read paths: port 1's read of '0' after '1' through the victim column. Port 0, the read of '1' after '0' and the partner column are not judged there.
     - high
     - Kept: the four paths of both ports would take about 49 minutes of CI's two cores at the release's cost of a sample. A release runs both ports and both reads with 200 samples. The partner column has no bench yet.
     - The release report ``reports/margin_ff_n40C_1v95.md``; ``axle:margin:ci_paths`` and ``axle:margin:partner_column`` in ``signoff/pending``.
   * - M2
     - The bench is not checked against the replica, and a read cell whose storage nodes are not named would be driven instead of simulated, with margins too large and no error.
     - high
     - ``margin::cut`` fails when a read row's storage node (``q_r*``, ``qb_r*``) is not inner. The benches without mismatch are run at ss_100C_1v60 with 18 and 20 ns high beside the replica's check.
     - ``margin::tests::a_bench_without_its_isolation_device_or_read_cell_is_an_error``, ``the_bench_keeps_the_mechanism_and_drives_the_rest``; the nominal reports. The boundary search on the bench: not built.
   * - M3
     - A hot corner whose margin passed would be written although the full column's agreement is not shown.
     - medium
     - A corner whose pending row starts with "reads only nominally" is left out whatever its margin.
     - The main job's pending check; not covered by a test of its own.
   * - M4
     - The printed seed is the template's, so a deck whose samples draw no mismatch passes with a sigma of 0.
     - medium
     - Margins that spread by less than 1 mV fail the rule. The second calculation's DC Monte Carlo also falls to 0 without mismatch.
     - ``margin::tests::equal_margins_do_not_pass_the_rule``.
   * - M5
     - An offset of 2048 mV might not converge and would stop the run as an error.
     - medium
     - Kept: every trial at 2048 mV ran at ff_n40C_1v95 and ss_100C_1v60; a deck that stops is an error naming the deck, never a verdict. Five of the eleven halvings lie above the margins seen, but a lower limit would count the largest margins at ff_n40C_1v95 (up to about 950 mV) as failing samples.
     - The release runs at ff_n40C_1v95 and ss_100C_1v60.
   * - M6
     - The hour test rests on a constant lowered without a measurement.
     - medium
     - ``deck::CI_OTHER_MINUTES`` is taken from the clean-clone run of 26f6366 (48.6 minutes, of which its cached decks took 30.3 minutes of two cores); the clean-clone run of this change is recorded in ``doc/budget.md``.
     - ``deck::tests::ci_fits_its_hour``; ``doc/budget.md``.
   * - M7
     - Every transient kept a plot of every bench node, so one deck of 25 samples grew past 3 GB.
     - medium
     - The margin deck saves only the dout nets and destroys its plots after every trial; a deck of three samples of both ports and both reads peaked at 0.48 GB for the whole run.
     - The runs of ``doc/budget.md``.
   * - M8
     - No test of the margins read from a deck's output, of two paths with unequal verdicts, or of the written ``min_pulse_width``.
     - medium
     - Added.
     - ``margin::tests::margins_are_read_from_the_printed_trials`` (a wrong and a missing seed, a cut log, an offset that is not a whole millivolt); ``liberty::tests::written_library_copies_no_shipped_number`` (one group on each clock, the shipped values absent). Two paths of which one fails: not covered by a test of its own.
   * - M9
     - A corner that misses the rule does not get its margins in its reason.
     - medium
     - The reason carries each missing path's mean, sigma, bounds of sigma, least sample and failing samples.
     - Not covered by a test of its own.
   * - M10
     - The waveforms pass through a file of a fixed name.
     - low
     - Kept: every deck runs in its worker's own run folder, which the pool clears before each job.
     - ``pool`` tests of the run folders.
   * - M11
     - The second calculation takes fixed sizes and biases the mux device with its source at 0 V, not at its restored level.
     - low
     - Kept for now; the result stands in the pending list with its ratios.
     - ``axle:margin:second_calculation``.
   * - M12
     - The written library might carry the kit's clock-pin groups beside its own, and the ``Margin`` command took the help text of ``Compare``.
     - low
     - The writer copies none of the kit's timing groups, and the help text was moved.
     - ``liberty::tests::written_library_copies_no_shipped_number``.

Full column and unseen point
----------------------------

One fresh reviewer read issue 3, the architecture's Netlists and Verification sections, and the change: the full column's builder, the unseen-point comparison, the planted fault, the path-free cache keys and the start guess. The reviewer probed ngspice with small decks and the comparison's arithmetic in a scratch crate, and ran neither netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - The full column starts from the replica's own reduction, so the two could share a blind spot.
     - high
     - The scenario's setting holds only the stimulus (ties to the supplies and the decoder left to the deck); the replica adds its merges on its own copy. The full column refuses a rename that is not a tie to a supply.
     - The check in every build of the full column. Not covered by a test of its own (``axle:review:C1``).
   * - C2
     - A figure that is not a number passed the gate and hid a real miss.
     - high
     - The comparison refuses any figure, interpolated value or limit that is not finite, and a ratio that is not a number counts as a miss.
     - ``unseen::tests::a_figure_that_is_not_a_number_is_an_error_and_a_miss``.
   * - C3
     - The other bits' sense amplifier inputs float, because their column mux is not kept.
     - high
     - A device that the stimulus holds on joins its two nets, so the mux selected comes in with the amplifier (124 devices more); a net of a kept device with no channel to a static or driven net is kept in by its channel devices, or is an error.
     - ``column::tests::a_device_held_on_joins_its_nets_and_one_held_off_does_not``, ``column::tests::a_floating_net_brings_in_the_devices_on_its_channel``; the start guess check (C9) first showed the inputs at 1.58 V against a guess of 0 V.
   * - C4
     - The split has no time floor, so a right replica might miss on it.
     - medium
     - Kept: with the column mux kept (C3) the split agrees within 0.4 % at tt_025C_1v80 and ff_n40C_1v95; before, at tt, the missing mux put it 2.4 % off.
     - ``reports/unseen_*.md``; the clean copy of the ``doubled_pulldown`` fault.
   * - C5
     - The fault might stack a device that is off in the read.
     - medium
     - The victim stores '1' in scenario A, so the stacked device is gated by the high node and pulls the BR side; the patch's text no longer gives a current ratio.
     - The ``doubled_pulldown`` fault fails on the split with every measure triggered (at ff; at tt the planted replica does not read).
   * - C6
     - One point per corner lets an interpolation error cancel a replica bias.
     - medium
     - The tables are also set against the replica's own runs at the point, which is the interpolation error alone. Points in the most curved interval and reading the arcs back from the written Liberty are not built.
     - ``unseen::tests::the_table_rows_split_interpolation_from_reduction``.
   * - C7
     - Files written at once could share a staging name.
     - medium
     - The staging name is the whole file name with the process and a counter.
     - ``cache::tests::files_written_at_once_keep_their_own_text``.
   * - C8
     - Kept latches with no held state (the other bits' amplifiers, flop stages) settle anywhere at the operating point.
     - medium
     - Not fixed: they load ``s_en`` and ``clk_buf`` with their gates whatever their state.
     - Not covered (``axle:review:C8``).
   * - C9
     - The start guess could lead the operating point astray.
     - medium
     - Every guessed net must settle within a quarter of VDD of its guess, or the start deck is an error. A level that only an nfet passes high (or a pfet low) is no longer guessed, because it comes out a threshold short.
     - ``flow::tests::a_guess_the_operating_point_left_is_an_error``; ``column::tests::a_precharged_line_moves_and_a_pass_device_that_is_off_isolates``; every start deck of the full column.
   * - C10
     - The neighbouring columns keep only the rows read, so their lines carry fewer junctions than in the replica.
     - low
     - Kept: their lines next to the victim stay at VDD in both scenarios (method notes, Full column).
     - None.
   * - C11
     - Files that an included file names by absolute path are still hashed with their path.
     - low
     - Kept: that loses sharing between copies but gives no wrong hit, and the decks read no file that the key does not follow.
     - ``cache::tests::a_copy_of_the_build_folder_keeps_its_keys_and_other_paths_do_not``.
   * - C12
     - Capacitors of cut moving nets go to ground, and the builder printed debug lines.
     - low
     - Ground is kept (ideal rails, the same timing); the debug lines are gone.
     - None.

Wiring of the whole macro (issue 31)
------------------------------------

The change: the capacitance of every labelled net from Magic's extraction of the flattened macro, the column select lines driven by their buffer, static gates on the path kept with their drivers in the full column, the heaviest dout bit's wire on the victim's dout, the capacitance check against committed totals and the gate against the whole macro's transistor-level run. One fresh reviewer read issue 31, the plan's Netlists section and the change, built it and probed it with scripts over the extraction and the written netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W0
     - Netlists lacked the wiring above the blocks, tied the select lines to VDD and gave the replica columns twice their bitline taps; the return to zero came up to 159 ps late, port 1's rise transition 7 % slow.
     - high
     - Flat extraction for labelled nets; driven select lines; each replica-column tap halved.
     - ``reports/capacitance.md``, ``reports/reference_ff_n40C_1v95.md``, ``replica::tests::every_port_1_bitline_carries_as_many_taps_as_in_the_flat_extraction``, ``reference::tests::the_library_before_the_wiring_misses_the_whole_macro_and_the_committed_one_meets_it``.
   * - W1
     - The victim's dout carries the heaviest bit's wire, so the return to zero is that of the heaviest bit, about 22 ps later than the lightest bit's on port 0.
     - high
     - Not fixed: one table serves every bit; the pick of the heaviest bit is tested, and the miss is listed.
     - ``replica::tests::the_heaviest_bit_is_picked_in_either_order_and_a_missing_victim_fails``; ``axle:dout_wire:lightest_bit``.
   * - W2
     - A totals file with rows missing, extra or under a wrong flat name passed the check; scenario B's wordline and the select lines were not checked.
     - medium
     - The file must hold exactly the checked nets of both scenarios and the select lines, each under the flat node its net reaches.
     - ``routing::tests::the_totals_file_must_hold_exactly_the_checked_nets_under_their_flat_names``; every ``axle replica`` and main job.
   * - W3
     - For labelled nets the check compares the flat extraction with itself; nodes with no label are never compared (302 fF less between them in the assembly than in the flat extraction, 312 fF more from them to labelled nets), and the assembly holds 256 more L = 0.08 um latch nfets than the flat extraction, two in each dummy cell, on nodes of the cell that carry no label; every port-1 bitline carries the flat extraction's 130.
     - medium
     - Not fixed: mapping nodes with no label through device terminals is not built.
     - Not covered (``axle:review:W3``); the gate against the whole macro sees their effect on the arcs.
   * - W4
     - A label inside a block that reaches no net counted its couplings twice, to ground and in the block.
     - low
     - Such a node counts as a node with no label, left to the block.
     - ``routing::tests::a_label_inside_a_covered_cell_that_reaches_no_net_is_left_to_the_cell``.
   * - W5
     - A placed cell with devices that no extraction covers would lose its inner capacitance with no error.
     - low
     - Not fixed; today only cells without devices are uncovered.
     - Not covered (``axle:review:W5``).
   * - W6
     - The check runs on the assembly, not on the written netlists.
     - low
     - Not fixed: today every path net of the replica and the full column carries the assembly's total, dout its intended extra.
     - Not covered (``axle:review:W6``).
   * - W7
     - A next address on the other column switches the select lines at the edge that starts the return to zero, which no deck simulates.
     - medium
     - Not fixed.
     - Not covered (``axle:review:W7``).
