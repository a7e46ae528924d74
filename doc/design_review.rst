Design review
=============

The plan drew fourteen findings before any design work, issue 6 added six cases later, the changed plan drew five more, the built code and its CI runs drew eleven in a third round and a twelfth since, and CI cost drew five more in a fourth. Each row names the test or run that covers it. A finding whose part is not built yet names its build step and stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - sigma_ln compared per arc between two seed lists cannot be decided at sigma_ln near 0.7 with 200 samples.
     - high
     - The seed check compares the class mean of sigma_ln and reports its sampling error. An undecided result is a miss.
     - ``tests/test_checks.py`` (a log-normal at the CI counts passes, different spreads fail, few samples stay undecided, the order of arcs does not matter) and the seed check of every CI build in ``build/reports/checks.md``, which sets the fit's sigma_ln against that of the separate lists.
   * - 2
     - The Harrell-Davis estimate at the n = 3 probability from 200 samples sits near 2.7 sigma, so a correct fit misses.
     - high
     - The estimator is compared with its own expected value on draws of the fitted log-normal, pooled over the class.
     - ``tests/test_checks.py`` (the estimator against a second simulation of its expected value, a true log-normal passes, a heavier tail fails, and the plain difference with its bias).
   * - 3
     - A window set from the nominal delay cuts off slow samples and biases every fit low.
     - high
     - The window is the nominal settling time times exp(4.5 sigma_ln), with sigma_ln from a pilot deck, doubled a bounded number of times. Only an output that never reaches its rail is a functional failure, and no measured sample is dropped.
     - ``tests/test_montecarlo.py`` (a planted slow instance with ten times the load is measured), and the CI build.
   * - 4
     - A setup margin counted as 200 of 200 passes covers only about 99.5%.
     - high
     - The margin is the largest of the counted value and the normal and shifted log-normal 99.9% points at their upper 95% bounds, checked on a separate seed list.
     - ``tests/test_margin.py`` (the tolerance factor against a second simulation of its coverage, the largest rule in both orders, the counting limit just past 99.9%, garbled lists) and ``tests/test_constraint.py::test_setup_margin_on_a_separate_list``, with the fault ``latch_setup_margin_dropped``. The margin is found at the centre of each table and shifts the whole table.
   * - 5
     - A minimum pulse width with the yield margin fails signoff's 30% disturbance test.
     - high
     - Setup, hold and pulse are listed under ``models.differs`` with that reason.
     - ``signoff/ci.toml`` lists setup and hold under ``models.differs`` with the ratio signoff measured, because their written values with the margin work at 0.7 of themselves. The pulse width is not listed, because no written pulse was measured to be the larger.
   * - 6
     - One deck per measurement would give one sample's delay and leakage from different mismatch draws.
     - medium
     - One ``sample.sp`` deck holds every transient and operating point of K instances, changed only by ``alter``.
     - ``tests/test_montecarlo.py`` (arc A measured again after arc SLEEP gives the same delays). The correlation of delay and leakage per sample is not tested yet (pending row ``delay-leakage-correlation``).
   * - 7
     - Supply interpolation pairs different slews and may extrapolate.
     - medium
     - Neighbours are resampled onto a common normalised grid, and supplies outside the simulated range are refused.
     - Not built yet (build step 4), pending row ``supply-interpolation``.
   * - 8
     - The KAPWR cells draw all their current from KAPWR, and a power-down state cannot be named in a ``when``.
     - medium
     - Leakage is written per supply pin with ``related_pg_pin``, and no power-down state is written.
     - ``tests/test_leakage.py`` (VPWR current at least 1000 times below KAPWR, and one state against a second simulation), ``tests/test_kapwr.py`` and the fault ``kapwr_tied_to_vgnd``.
   * - 9
     - The supply reference was set from pfet_01v8_hvt.
     - low
     - V_T,ref is the larger of nfet_01v8 and pfet_01v8, and the other classes are reported only.
     - ``tests/test_threshold.py`` (the drain current at the reported threshold by a second simulation, and the larger of the two in both orders).
   * - 10
     - One ngspice process per bisection step or path sample costs about an hour of CI.
     - high
     - Searches and path samples run inside one deck each.
     - Not built yet (build steps 3 and 6). The CI time of this build is in ``reports/ci-timing.md``.
   * - 11
     - Memory per deck grows with the transistor count.
     - medium
     - K and the worker count come from measured decks.
     - ``reports/ci-timing.md`` (peak memory per deck kind). K per cell from memory is not built yet (pending row ``instances-from-memory``).
   * - 12
     - The kit median on plain netlists may miss 25% at ss_n40C_1v28.
     - high
     - The six-cell median is measured in the first step, and a missing corner is left out and listed.
     - ``reports/kit-median.md`` (23.1% over all six cells, from the run of ``configs/kit-median.toml`` at revision b593012) and signoff's reference check on the two CI cells in every CI run.
   * - 13
     - A deck that loads ``tt`` instead of ``tt_mm`` gives sigma_ln near zero and passes every self-consistent check.
     - high
     - sigma/mean is compared with signoff's own mismatch run and a hand estimate, and a fault loads ``tt``.
     - ``tools/sigma_check.py`` in ``make test`` (signoff's 200-sample mismatch run of the row ``inputiso1p_rise_spread`` and the hand estimate of ``palsub/mismatch.py``), ``tests/test_sigma.py::test_sigma_against_hand_estimate`` and ``tests/test_mismatch.py``, and the fault ``mismatch_off``.
   * - 14
     - With n flipped the quantile check cannot see the flip.
     - medium
     - Every upper entry must be at least its nominal entry and every early entry at most. For leakage the rule holds for each state's total.
     - ``tests/test_liberty.py``, ``tests/test_lognormal.py`` and the fault ``n_flipped``.

Cases of issue 6
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - case
     - failing case
     - rule
     - state
   * - 1
     - The Monte Carlo points of the plan lie on one line in ln(slew) and ln(load), so the quantile ratio across that line is unknown and most n = 3 entries are only scaled.
     - Monte Carlo also runs at the off-diagonal corners, and written n = 3 entries are gated against Monte Carlo at unseen off-diagonal points.
     - Fixed. Every arc runs on a 3 x 3 lattice, and two check points off the lattice gate what is written. ``tests/test_lattice.py`` (the interpolation off the lattice in both axes and in the last interval, and the gate), ``tests/test_liberty.py::test_level_entry_off_lattice`` and the check points of every CI build.
   * - 2
     - A latch setup sample passes with any D to Q delay, so the written setup can be shorter than the point where delay grows by 30%.
     - A setup sample passes only if Q also arrives within 30% of that sample's undisturbed delay. A constraint is exempted from signoff's comparison only where the written value is measured to be the larger.
     - Built. ``tests/test_constraint.py::test_push_out`` (a sample at 1.29 passes and one at 1.31 fails) and ``test_setup_against_a_plain_transient``.
   * - 3
     - An operating point cannot choose the latch's stored value, so both stored-value states may return the same or a metastable solution.
     - Each value is written by a transient with SLEEP_B high before SLEEP_B falls, and Q is checked per instance before its current is taken.
     - Built as finding 19 of the first review later asked, since an ``op`` after a transient loses what the transient wrote. The nominal and the sample decks steer each stored value by ``.nodeset`` on the storage nodes and Q, each sample deck per stored value on its own, and Q is read on every instance at every gmin. ``tests/test_latch_samples.py::test_stored_one_read_back`` and ``test_lost_value_is_a_miss``.
   * - 4
     - The quantile check averages signed errors, so opposite misfits of the two edges cancel.
     - The class mean of squared per-arc differences, less its expected sampling variance, is gated too.
     - Built. ``tests/test_checks.py::test_quantile_check_fails_opposite_misfits_on_the_mean_square``.
   * - 5
     - The slew index ends at the largest nominal slew, while the n = 3 library writes slews beyond it.
     - Slews that a library writes at its permitted loads stay inside its slew index.
     - Fixed. The CI build showed n = 3 slews up to 1.9 times the last slew index (``reports/review-2-probes.md``). Each yield-level library now lowers the output's ``max_capacitance`` to the load where its own slews reach the last slew index, and leaves a cell out if they pass it at every load. Tests in ``tests/test_liberty.py``.
   * - 6
     - The quantile check with 200 to 400 samples cannot be decided, so a correct model fails.
     - The check averages about ten independent 200-sample lists until its pooled standard error is near 0.02, within the CI and release budgets.
     - Built as sizing by the bootstrap. ``build/reports/checks.md`` gives the counts at which a correct log-normal is decided per supply, and ``tests/test_checks.py::test_counts_that_decide`` covers the search. At tt_025C_0v60 it asks for 1,600 fit samples and 32 lists, above the CI counts.

Findings on the changed plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The quantile check counted only the estimator's noise, not the fit's, so it could not be decided.
     - high
     - Each check was decided by a parametric bootstrap of the whole comparison, fit included. Finding 21 showed that interval too narrow for a misfit, and its repair replaced it.
     - The fit's error now comes from resampling the fit samples (finding 21). ``tests/test_checks.py::test_interval_of_the_fit_is_its_resampled_spread``, and a heavier tail fails (``test_quantile_check_fails_a_heavier_tail``).
   * - 16
     - The mean-square gates less the expected noise fail a correct fit from 50 samples.
     - high
     - The mean square less each item's noise, measured from the data since finding 21, with counts raised where sigma_ln is large.
     - ``tests/test_checks.py`` (opposite misfits of plus and minus 0.30 fail on the mean square, and the class figures by hand).
   * - 17
     - A plain 5% gate at the check points misses a correct library by noise.
     - high
     - The gate judges the paired difference by a paired-bootstrap interval, and an undecided point gets more samples.
     - ``tests/test_lattice.py``: an exactly bilinear surface with correlated noise passes, a surface bent by 10% misses, a case just past 5% misses and one just inside passes, and too few noisy samples stay undecided. ``tests/test_montecarlo.py::test_rounds`` gives an undecided arc every extra seed list and a missed one its lattice lines.
   * - 18
     - Lattice, check points and many lists at every point cost more than the CI budget.
     - high
     - Lattice and check points use the paired lists only, the centre every list, and the counts come from a measured deck cost.
     - ``reports/ci-timing.md`` (the Monte Carlo cost per transistor and point) and ``reports/bench.md``.
   * - 19
     - A latch value written by a transient is lost by an ``op`` that follows.
     - medium
     - Stored values are set by ``.nodeset`` or read at the end of a hold transient, and Q is checked per instance.
     - ``tests/test_latch.py::test_stored_value_states``, ``tests/test_latch_samples.py::test_stored_one_read_back`` (a stored 1 read back as 1 on every instance before its current is taken) and ``test_lost_value_is_a_miss``.

Repairs after the review of the first build
-------------------------------------------

The first build was read and run as a new user would (issue 8). Each repair below has a test that fails on the code before it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - fault
     - repair
     - covered by
   * - 1
     - The plain netlists give no diffusion geometry, so the models add a fixed 1e-14 A per reverse-biased junction to every leakage figure.
     - The libraries keep the plain figure, which signoff simulates, with a comment on each cell's leakage. The junction step extracts each cell from the kit's layout with Magic, simulates every state again with its junction geometry and reports the floor share per state and pin.
     - ``tests/test_junction.py`` (one off device with and without geometry, the extraction, and one reported share against decks of our own), ``build/reports/leakage-floor.md`` of every CI build, pending row ``leakage-junction-geometry``.
   * - 2
     - Leakage at gmin 1e-15 carries about 6% of gmin current in the n-well at ss.
     - Each state runs down a gmin ladder and is read at the first gmin whose currents agree with the coarser one within 1%.
     - ``tests/test_leakage.py`` (the ladder on made-up results, and the bound just inside and past 1%).
   * - 3
     - Supply wiring was written three times, and the KAPWR fault left the sample deck powered.
     - ``Cell.supply_map`` is the one map, and every deck is wired from it.
     - ``tests/test_kapwr.py`` (every deck follows the map, and the sample deck fails under the fault ``kapwr_tied_to_vgnd_sample_deck``).
   * - 4
     - The midpoint test took its bound from the code under test, and no test held the leakage groups or the KAPWR pg_pin.
     - The arc bound is read from the locked limits file that the configuration names. Tests state their bounds as literals.
     - ``tests/test_characterise.py``, ``tests/test_kit.py``, ``tests/test_liberty.py``.
   * - 5
     - A pin without capacitance crashed the liberty step.
     - The cell is left out with the reason.
     - ``tests/test_liberty.py::test_missing_capacitance``.
   * - 6
     - A latch pilot that did not settle stopped the nominal step, and a latch could be written with fewer leakage states than it has.
     - Both leave the latch out with the reason, and the other cells go on.
     - ``tests/test_latch.py::test_pilot_that_never_settles``, ``tests/test_liberty.py::test_latch_leakage_states``.
   * - 7
     - The cells lacked the power-intent attributes of the shipped library.
     - The non-numeric cell and pin attributes are read from the shipped Liberty and written.
     - ``tests/test_conventions.py``, ``tests/test_liberty.py::test_attributes_as_shipped``.
   * - 8
     - Tables overrode their template's load index.
     - One template per index pair.
     - ``tests/test_liberty.py::test_tables_match_templates``.
   * - 9
     - Reports named a dirty revision or their own revision rather than the build's.
     - Each build records the revision of every step in ``provenance.json``, and the report writers refuse a build or tree with uncommitted changes.
     - ``tests/test_provenance.py``, ``tests/test_reports.py``.

The release run at revision 37f8a49 then showed that a library with no cell to write stopped the liberty step for every corner after it. Such a library is now left out with its cells' reasons (``tests/test_liberty.py::test_empty_library``). The midpoint misses behind it stand in ``signoff/pending`` as ``release-midpoints``.

Findings on the built code
--------------------------

The third round read the built code, ran the built libraries and timed a clean-clone CI run. Its findings 20 to 29 get their rows with the repairs that build them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - The latch margin fitted a log-normal to the boundaries less the least boundary and one standard deviation, so the lowest samples sat near zero and the logarithm stretched them. The same normal spread got a margin that depended on where zero lay. Separately, the 1.3 times push-out rule took its reference delay from the run it judged, so late capture at the passing end could not fail, and the check on the separate list could not fail on it at all.
     - high
     - The margin is the larger of the counted boundary and the 99.9% point of a normal, or of a three-parameter log-normal whose shift is fitted by maximum likelihood and taken where the likelihood ratio passes 3.84. Each setup and pulse instance takes its reference delay in a transient of its own, with D a full window early, held for every run after it in the deck. A sample with no boundary inside its bracket blocks the margin of its table.
     - ``tests/test_margin.py`` (normal boundaries at offsets of 0, 2, 4 and 10 standard deviations, shifted log-normal boundaries that take the log-normal, left-skewed ones that take the normal, the likelihood by a second calculation, the ratio just past its limit), ``tests/test_constraint.py`` (``test_push_out_fails_short_of_the_boundary``, ``test_bracket_on_the_failing_side_fails_at_both_ends``, ``test_sample_outside_its_bracket_blocks_the_margin``) and the fault ``latch_setup_margin_dropped``.
   * - 21
     - The statistical checks took their interval from draws of the fitted log-normal, which stays as narrow for a heavier tail as for a correct fit. A synthetic class whose true mean misfit was 0.071 against 0.05 passed 35 of 300 builds.
     - high
     - Both checks take the fit's error from resampling the fit samples and repeating equation 1, and the separate lists' error from the spread between whole lists with Student's t. Draws of the fit give only the estimator's expected value.
     - ``tests/test_checks.py``: ``test_interval_of_the_lists_is_students_t`` and ``test_interval_of_the_fit_is_its_resampled_spread`` set each part against a hand value, ``test_fewer_than_three_lists_are_refused``, and ``test_misfit_class_rarely_passes``, where the class at share 0.0015 passed 0 of 100 builds at the CI counts (six items, 100 fit samples, four lists of 200) with a mean class difference of 0.0716. A correct class at sigma_ln 0.1 passed 83 of 100 builds of that test's kind.
   * - 22
     - The quantile check judged the class only, so at tt_025C_0v60 arcs that missed by +0.51 to +0.67 in ln units stayed in the n3 library.
     - high
     - The seed check and both quantile checks (n = 3 and the early n = -3) are made per arc as well. An arc whose own interval lies wholly outside the bound leaves its cell out of that library, the class figures are taken again over the rest, and a class figure that fails, or stays undecided where no count within the bound decides, leaves the corner's library unwritten.
     - ``tests/test_checks.py``: ``test_arc_outside_the_bound_leaves_its_cell_out`` (two cells of unequal misfit in both orders, the class recomputed without the one left out), ``test_library_not_written_when_the_class_fails``, ``test_library_not_written_when_every_cell_is_out``, ``test_early_check_fails_a_lighter_lower_tail`` and ``test_corner_checks_leave_the_missing_cell_out``. ``tests/test_library_cells.py`` holds the liberty step to those verdicts, and a corner with sampled cells and no checks fails. ``reports/checks.md`` gives the verdicts of the CI build.
   * - 23
     - Both check points sat at fixed quarter positions, so none looked where the spread bends. A held-out run of inputiso1p_1 A->X at tt_025C_0v60 found the written n3 rise_transition 31% above its own fit between lattice rows 695 ns and 3,278 ns.
     - high
     - A third check point per arc at the index point nearest the middle of the slew and load interval with the largest first-round nominal midpoint error, judged and refined like the other two. Lattice refinement never puts a check point on the lattice.
     - ``tests/test_third_point.py`` (the point in the worst interval with the larger error first and last, with and without a refined middle, never on a lattice line, not doubled, and a missing or garbled record that fails), ``tests/test_montecarlo.py`` (the third point refined like the others) and ``reports/check-points.md``. Our own held-out run of that point stands in ``reports/heldout-montecarlo.md``.
   * - 25
     - Resampling inside a 200-sample list biases a Harrell-Davis estimate at the n = 3 probability by -0.05 in ln units at sigma_ln 0.38, so every correct class failed.
     - high
     - No list is resampled inside. The lists' error comes from the spread between whole lists, at least three.
     - ``tests/test_checks.py::test_lognormal_class_is_not_biased`` (the mean class difference of 40 correct builds within 0.02 at sigma_ln 0.38 and 0.7). ``test_lognormal_class_passes`` is a listed miss at both spreads, 0 of 100 builds passing at the CI counts, because at sigma_ln 0.38 the class mean's own standard error is near 0.048, so no 95% interval from the data fits inside 0.05 (pending row ``quantile-check-wide-spread``).
   * - 27
     - One reference D-to-Q delay per instance cannot serve three D transitions, because the delay grows with the D transition.
     - high
     - The reference is measured per instance and constraint grid point, each search in its own instances.
     - ``tests/test_constraint.py::test_each_data_transition_has_its_own_reference``, the fastest and slowest D transitions in one deck.
   * - 29
     - The functional limit counted 99.9% from 50 or 200 samples, which a supply where 1% of instances fail passes in 61% of runs.
     - medium
     - The limit is the lowest supply where the one-sided 95% lower bound of the switching yield reaches 99.9% at every arc's centre, fit samples and separate lists together, and no other point lost a sample. Every other point reports its own bound.
     - ``tests/test_fit.py`` (the bound at 2,994 and 2,995 samples with no failure, at 3,200 with one, and a hand value with one failure in 50), ``tests/test_supply.py`` and ``tests/test_interpolated.py`` (the limit with unequal bounds in both orders, a supply refused for a lost sample away from the centre, and garbled counts that fail). No CI supply shows the limit, because the centre has at most 1,000 samples there (pending row ``functional-limit-bound``).
   * - 30
     - The CI sample that took 38 minutes on one 8-core machine took 186 minutes on another, past the 120 minutes at which CI is stopped. The latch's Monte Carlo and margins at tt_025C_0v60 were more than half of it.
     - high
     - The latch's Monte Carlo and margins at tt_025C_0v60 leave the CI sample by an ``[[unsampled]]`` table, and the release keeps them at every supply. The latch stays in the tt nominal library with its nominal constraints, and is sampled at ss_n40C_1v28. Nominal decks run up to four slews one after another, sample decks hold up to eight transients, the separate lists and the latch's margin decks share the pools of the Monte Carlo rounds, pytest runs a worker per core, and the build's workers follow the cores the process may use.
     - ``reports/ci-timing.md``. At revision 66af9eb ``make test`` took 5,402 s on 8 cores, over the plan's time. At 7f5693d, after the repairs of findings 31, 32 and 35, it took 2,172 s on 8 cores, 251.7 units of 8.63 s, and 5,212 s under ``taskset -c 0,1``, 618.3 units of 8.43 s, within both limits. Tests: ``tests/test_characterise.py`` (decks of several slews against decks of one slew each, and their grouping), ``tests/test_montecarlo.py`` (three decks side by side against each alone, the lists and the margin decks in the rounds), ``tests/test_config.py`` (workers from the affinity mask), ``tests/test_library_cells.py`` and ``tests/test_pending.py`` (what each library takes under the two tables).
   * - 39
     - Latch setup and hold tables at tt_025C_0v60 missed 5% between index points.
     - high
     - The build bisects each interval's middle, grows the pulse index and leaves out a table that misses.
     - ``palsub between`` in ``make test`` and ``tests/test_between.py``.

Findings on CI cost
-------------------

A clean-clone CI run of revision ccbafee, probes of the sample decks' time step and a costing of the leaner CI sample showed the findings below. Findings 33, 34 and 37 get their rows with the check points and the unseen supply.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - ``.ci/run`` at ccbafee took 41.7 minutes on one 8-core machine and 91 to 95 minutes on a 2.0 GHz one, so a budget in minutes meant something else on every machine. The latch at ss_n40C_1v28 took 9,280 of the 14,450 Monte Carlo deck seconds.
     - high
     - The latch's lattice, check points, separate lists and margins leave the CI sample at both corners and stay in the release at every supply. The budget is counted in units of the build's own threshold-deck seconds (``palsub/budget.py``), with minutes beside them.
     - ``tests/test_budget.py`` (the unit from a log in two orders, a missing or garbled duration that fails with its deck's name, 300 units and just past them), ``tests/test_config.py::test_latch_monte_carlo_left_to_the_release`` (the latch in neither CI corner's Monte Carlo or margin plans and in every corner's of the release) and ``reports/ci-timing.md`` (make test at 7f5693d, 251.7 units on 8 cores and 618.3 under ``taskset -c 0,1``).
   * - 32
     - The sample decks forced a step of a thousandth of a window, although the instances' own edges already set the time points. A step four times longer cut the simulation time 1.6 to 2.1 times, while a looser ``trtol`` moved one fall slew at tt_025C_0v60 by 5.7%.
     - medium
     - The forced step of every sample transient is four times longer, after every printed value of one deck of each kind at each corner was compared with the old step. ``trtol`` stays at 0.15.
     - ``reports/sample-step.md`` from ``tools/sample_step.py``, and ``tests/test_sample_step.py``, which holds one deck at each CI corner to the report's largest change.
   * - 35
     - Costed from the ccbafee deck seconds, the leaner CI sample came to about 374 units against 280, because the latch's margins stayed and the new parts add corners and steps.
     - high
     - The latch's margins leave CI, the separate lists at ss_n40C_1v28 drop to three, clkbufkapwr_2 leaves the tt Monte Carlo, the budget is 300 units, and the two-core run must stay within 1,600 units. Each cell's rounds run as their own flow in one pool, so no worker waits at the end of a round.
     - ``tests/test_config.py`` (the list count per corner and its limit), ``tests/test_montecarlo.py::test_next_round_starts_while_another_cell_runs`` and ``test_flows_start_heaviest_first``, and the busy share per round in ``reports/ci-timing.md``, 91% to 100% in every sample round at 7f5693d.
   * - 36
     - The CI yield-shifted path check rested on inputiso1p_1 alone, and one check-point miss would leave the chain with no library, so a listed model miss would fail CI.
     - high
     - The chain takes the sampled cells that the ss n3 library holds. If it holds neither, a pending row names the misses and the release runs the comparison.
     - Not built yet. The pending row ``timing-loop`` says what CI's yield-shifted corner will run, and the timing loop's issue brings its tests.
   * - 38
     - signoff's ``models.differs`` is one key for a whole configuration, so listing the margined ss setup also removed the disturbance test from unmargined constraints.
     - low
     - CI writes no margined constraint, so ``signoff/ci.toml`` lists none. The release's ``signoff/palsub.toml`` lists its margined constraints with the ratios that signoff measures on the release libraries.
     - ``signoff/ci.toml`` has no ``[models]`` table. No release build has written margins yet, so ``signoff/palsub.toml`` lists none and the pending row ``release-margin-ratios`` stands until the release run.
