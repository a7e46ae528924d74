# Palsub

Palsub characterises the sky130_fd_sc_hd lpflow cells below the nominal supply. It drives ngspice with the kit's statistical device models, fits a log-normal to every arc and leakage state by the method of "Comparative Analysis of Power Yield Improvement under Process Variation of Sub-Threshold Flip-Flops" (Sections III.B to III.D), and writes Liberty per supply and yield level that OpenSTA and Yosys read. Delay, slew, capacitance, constraints and leakage are all characterised on the kit's plain netlists, which carry no layout parasitics. Laid-out cells are therefore slower than the libraries say until extracted netlists come with the next release.

## Commands

| command | what it does |
|---|---|
| `make run` | the main job: sets up a Python environment in `.venv` and runs `palsub run configs/lpflow.toml`, which writes everything under `build/release/` |
| `make library` | the same as `make run`, under the name that the release steps use |
| `make signoff` | runs `signoff run signoff/palsub.toml` on the release libraries that `make run` wrote |
| `make test` | the test command: sets up the environment, runs pytest with a worker per usable core, the longest tests first, builds the CI sample (`configs/ci.toml`), runs `signoff run signoff/ci.toml` on it and judges its constraint tables between their index points (`palsub between`) |
| `make timing-report` | copies the CI timing report of the last `make test` into `reports/`, and refuses a build made from uncommitted changes; `TWO_CORES=FOLDER` sets beside it the figures of the build folder of the same run under `taskset -c 0,1` |
| `make bench` | runs the benchmarks of the deck layout on the last CI build and writes `reports/bench.md` |

`make run` took 62 minutes on this machine's 8 cores at revision 37f8a49, 57 of them in the nominal step, and then stopped at the liberty step because no cell of tt_025C_0v52 kept an arc. A library with no cell is now left out and listed instead, and both faults of that run stand in `signoff/pending`. The CI budget is counted in units of the mean seconds of one deck of the build's own thresholds step, so that one figure serves machines of different speed. `reports/ci-timing.md` gives the wall time per step in seconds and in units, the deck seconds per kind and the workers' busy share per Monte Carlo round of `make test` at revision 7f5693d on 8 cores, beside the same `make test` under `taskset -c 0,1`.

`make run`, `make library` and `make test` do all their own set-up. They need Python 3.11 or newer, named by `PYTHON`, which is `python3` unless set, and CI sets it to `/usr/bin/python3`. The Makefile creates the virtual environment `.venv` with it from the pinned versions in `pyproject.toml`, and makes it again whenever `pyproject.toml` changes.

## Steps

`palsub run` walks the steps below in order. The paths lie inside the build folder, which is `build/` for the CI sample and `build/release/` for the release, and `provenance.json` there names the configuration, seeds and the revision of each step. A step can also be run alone, for example `PYTHONPATH=. .venv/bin/python -m palsub nominal configs/ci.toml`, and each step reads only what the step before it wrote in `build/`.

| step | writes |
|---|---|
| thresholds | `build/thresholds.json`, the device thresholds and the supply points |
| conventions | `build/conventions.json`, read from the shipped ss_n40C_1v28 header |
| nominal | `build/nominal/CORNER/CELL.json`, tables, capacitance and leakage per state and supply pin |
| junction | `build/junction/CELL/`, each cell's netlist extracted by Magic with its junction geometry, and `build/reports/leakage-floor.md` with the share of each state's leakage that is the models' junction fallback |
| montecarlo | `build/samples/CORNER/CELL.npz`, the mismatch samples of every lattice and check point |
| fit | `build/fit/CORNER/CELL.json`, the log-normal per arc, table and point and per leakage state, with the check-point verdicts, `build/reports/check-points.csv` and the functional yield of every point in `build/reports/points.csv` |
| checks | `build/reports/checks.md`, the statistical checks per corner, per arc and per class with their intervals, and the verdict on each yield-level library, `build/checks/checks.json`, which the liberty step follows, and `build/reports/checks-open.txt` with every class figure that did not pass |
| liberty | `build/lib/CORNER/palsub_lpflow__CORNER__LEVEL.lib` for the nominal, `n3` and `n3_early` levels, `build/reports/coverage.csv` and `build/reports/left_out.txt` |

## Configuration

A configuration names the cells, corners, yield levels, seeds and counts of a run: `configs/lpflow.toml` for the release and `configs/ci.toml` for the CI sample. Two tables narrow what one cell carries at one corner.

| table | keys | effect |
|---|---|---|
| `[[leave_out]]` | `cell`, `corner`, `reason`, and `libraries` if not all | the cell is left out of the named libraries of the corner (`nominal`, `n3`, `n3_early`), by default all of them, and is sampled there only while a yield-level library still takes it |
| `[[unsampled]]` | `cell`, `corner`, `reason` | the cell has no Monte Carlo run and no latch margins at the corner, so the yield-level libraries there leave it out, and a latch goes into the nominal library with its nominal constraints and a comment that says why |
| `[[corner]]` | `lists` | the separate lists of the quantile check at the corner, the first of `quantile_seeds`, where fewer than all of them are enough |

Every cell that a library leaves out, and every latch written without its margin, is a line of `build/reports/left_out.txt` and must stand in `signoff/pending` under the key LIBRARY/CELL, which CI checks.

The build runs one worker per core that the process may use (`os.sched_getaffinity`), at most `[jobs] workers`, so a run under `taskset -c 0,1` has two. The worker count only sizes the pool. No deck, seed or instance count is derived from it, and each deck runs in its own folder with the seed of its list, so the results do not depend on it. `tests/test_montecarlo.py::test_same_values_with_three_workers` runs three sample decks side by side and finds every printed value equal to that of the same deck run alone.

The CI sample holds clkbufkapwr_2, inputiso1p_1 and the latch at ss_n40C_1v28 and at tt_025C_0v60 (k = 0.80). Its Monte Carlo covers clkbufkapwr_2 and inputiso1p_1 at ss_n40C_1v28, with three separate lists, and inputiso1p_1 alone at tt_025C_0v60, where the statistical checks and the second simulation of sigma run on it. The latch's lattice, check points, separate lists and margins run in the release configuration only, at every supply, because at ss_n40C_1v28 they were 9,280 of the 14,450 Monte Carlo deck seconds of CI at ccbafee. So the CI sample writes the latch into the tt nominal library with its nominal constraints, and leaves it out of every library at ss_n40C_1v28, where signoff's kit median is a figure of the whole nominal library and with three cells the latch alone moves it past 25%. Its margin method is still run in CI by `tests/test_constraint.py` and the fault latch_setup_margin_dropped, which simulate decks of their own.

## Nominal decks

The nominal step measures every arc on its slew-load grid and at the midpoints between grid points, and adds a slew or load midpoint wherever the bilinear estimate misses its guarded bound. Each slew runs as a transient of its own, every load and side state as its own instance, so that the time step of a transient follows its own input edges. The input slews of one arc span about 1,000 to 1, and in one transient the fastest edges would set the step over the window of the slowest. A deck runs up to `deck_slews` such transients one after another, altering its input sources to the next slew in between, because every ngspice process first spends several seconds loading the combined model file. Slews share a deck only where they hold the same loads and side states, and a slew with more points than `deck_instances` is cut into several decks. The latch's SLEEP_B arc keeps one slew a deck, because its stimulus is a PWL that is not altered. All decks of a phase run in one pool, longest first by instances times transistors times print steps, and the latch's decks share that pool at every corner. A refinement round runs only the points it adds, because each point is kept by slew, load and side state. The slews of a deck whose output has not settled run again with their window doubled, and the other slews keep what they measured. A transient takes 8,000 print steps, which also bound its time step, because no other instance's edges add time points. We ran the deck of clkinvkapwr_8 A at the 0.766 ns slew of ss_n40C_1v28 at 2,000, 8,000 and 40,000 steps with the code of 6d0f600. Against 40,000 steps its 74 ps fall_transition came out 0.7% long at 2,000 steps and 0.2% long at 8,000.

| `[grid]` key | meaning |
|---|---|
| `window_doublings` | how often a deck's window may double before an unsettled output is a miss |
| `deck_instances` | instances a nominal deck holds at most |
| `deck_slews` | slews a nominal deck runs one after another at most |
| `deck_memory_mb` | peak memory a nominal deck may reach; a deck past it stops the step, because the instance count is then too high |

`palsub bench nominal CONFIG`, which `make bench` also runs, puts one arc's whole grid in our decks beside one ngspice run per point and writes the ratio of their core seconds to `build/reports/bench-nominal.md`. On the CI build at 5fcd47e the latch's D to Q grid at tt_025C_0v60 took 4.7 times fewer core seconds in our decks (`reports/bench.md`).

## Monte Carlo

Each arc is sampled on a 3 x 3 lattice of its slew-load table, the corners, edge midpoints and centre in ln(slew) and ln(load), snapped to index points. A sample deck holds K instances of one cell, and its loads and stimulus are altered between transients, so sample k of a seed list is the same silicon at every point and in every deck of that seed. The centre is fitted from every seed list. The other points use the paired lists, which are the first seed list and the extra lists an arc was given. A yield-level entry is its nominal entry times exp(ln(quantile / nominal)), interpolated bilinearly in ln(slew) and ln(load) between the lattice points.

A sample transient forces a step of a 250th of its window, four times that of the first sample decks, because the 50 instances' own edges already set the time points. `tools/sample_step.py` compared every printed delay and slew of one deck of each kind at each corner at both steps, and `reports/sample-step.md` gives the largest change per kind. `tests/test_sample_step.py` holds one deck at each CI corner to that change.

Each cell's rounds run as one flow of decks in the pool of the step, beside the other cells' rounds, the separate lists and the latch's margin decks. A cell's next round starts as soon as its own decks are done and judged, so no worker waits for another cell to end its round. Decks that become ready together start heaviest first, margin decks ahead of all, because a margin deck bisects in one process for minutes. The timing report gives the workers' busy share while each round ran.

Three check points per arc are simulated on the paired lists and never enter the interpolation. Two are fixed, at a quarter and three quarters of the table with slew low and load high and the other way round. The third sits where the nominal table bends most, at the index point nearest in ln to the middle of the slew and load interval whose midpoint lay furthest from its bilinear estimate in the first round of nominal refinement, in shares of the arc bound. Refinement adds the middle of a missed interval to the index, so the point usually lies inside that interval. The nominal data keeps that record (and the last round's) per arc, and a third point that equals a fixed one is not added twice. At each check point the written entry is compared with the fitted quantile by a paired bootstrap of the whole comparison, lattice fits included. It passes when the 95% interval of the relative difference lies within 5% or 2 ps, misses when the interval lies outside, and is undecided otherwise. An undecided arc gets the next extra seed list at all its points. A missed arc, or one still undecided with no list left, gets a lattice line next to the check point in each axis, though never one that puts another check point on the lattice. An arc that does not pass leaves its cell out of that library, and the cell must then stand in `signoff/pending` under the key LIBRARY/CELL, which CI checks. The liberty step reads every yield-level library back and fails when an entry at a check point differs from the judged one or did not pass.

`tools/heldout.py BUILD CORNER CELL ARC SLEW LOAD REPORT` simulates held-out samples on seeds that no configuration uses at one index point of a build, fits them by equation 1, and sets the build's written yield-level entries there against that fit with bootstrap intervals and the check-point gate. `reports/heldout-montecarlo.md` is its run at the point of the third review's held-out miss.

| `[montecarlo]` key | meaning |
|---|---|
| `seeds` | seed lists, the first of them paired |
| `instances` | K, the instances of a deck and the samples of a list |
| `extra_seeds` | lists an undecided arc takes in turn |
| `lattice_rounds` | rounds of lattice lines an arc may take |
| `transients_per_deck` | transients a sample deck holds at most, the rest going to further decks of the same seed; the latch's enable transient counts three, because it has three times the steps |
| `bootstrap_draws`, `bootstrap_seed` | the paired bootstrap |
| `pilot_seed`, `pilot_instances` | the pilot deck whose spread sets the windows |
| `window_doublings` | how often a window may double while an instance has not settled |

The CI configuration takes 50 instances a deck, two seed lists, two extra lists and three rounds of lattice lines. With 25 instances the CI build decided the same check points alike, but its widest passing interval reached 4.9% against 4.5% with 50 (`reports/check-points.md`), so we keep 50 for the margin. The sample decks cost about 11.5 ms per transistor and point with model loading in the CI build at 6dd33b6, which puts the Monte Carlo step of the release at about 70 minutes on that machine's 8 cores. On the 2.0 GHz machine of the CI build at 77ec9a7 the plain cells cost 53 to 58 ms, five times as much, and at 7f5693d, with the four times longer step and a threshold-deck unit of 8.63 s, they cost 34 to 36 ms (`reports/ci-timing.md`). The release configuration takes the same counts.

`palsub bench montecarlo CONFIG`, which `make bench` runs, puts one K-instance deck beside K decks of one instance on a built configuration and writes their samples per core-second to `build/reports/bench-montecarlo.md`.

## Latch constraints

The isolation latch gets setup_falling and hold_falling of D against SLEEP_B falling, for D rising and falling, on a 3 x 3 grid of SLEEP_B and D transitions, and min_pulse_width of a SLEEP_B high pulse. Both indices start from the corner's first and last slew and their mean, the shape of the shipped templates, and the pulse index may gain points as described below. Each boundary is bisected inside one deck (`palsub/decks/constraint.sp`) by `alter` of the D edge or of the pulse's falling edge, twelve times at most, and the passing end of the last interval is written. A setup sample passes when Q takes the new data, ends within 10% of its rail and reaches its 50% point no later than 1.3 times its own reference D-to-Q delay after the D edge. The reference is measured once per instance and grid point in a transient of its own, with D a full window before the closing edge, and held for every run after it in that deck. A reference taken in the run being judged would be met by definition, and one reference for all D transitions would not do, because D-to-Q delay grows with the D transition. A pulse's reference is likewise its delay for a pulse two windows long. A hold sample passes when Q keeps the old data within 10% of its rail from the closing edge on, and a pulse passes when Q takes the data and keeps it. A pulse that still writes when it is one ramp long, a triangle, has that width as its boundary, as the shipped tables have at slow transitions.

Every table is also bisected between its index points, at the arithmetic middle of each interval in both axes, to 1 ns with a time step of 1.5 ns at most (`palsub/between.py`). Its read there, bilinear as OpenSTA reads it, must lie within 5% of the boundary or 2 ps, whichever is larger, beyond the last bisection interval and the time step. The pulse index gains the middle of every interval that misses, in four rounds and six points at most, because the pulse bends where it turns into the triangle of one ramp. The setup and hold index keeps its three points. Their boundary crosses zero near the diagonal, where the bound comes down to 2.5 ns, and at tt_025C_0v60 a five-point index still left 9 of 64 of the gate's points outside (a run of the latch alone, given in the message of commit 6ac1b19), while each added point costs a row and a column of searches. A table that still misses is left out of every library of its corner. The liberty step lists it in `build/reports/left_out.txt` as LIBRARY/CELL/TIMING_TYPE/EDGE_constraint, and it must stand in `signoff/pending` under that key with its error. A latch keeps the tables that pass, and takes margins for those alone.

`palsub between CONFIG` judges every constraint table of every written nominal library at the geometric middle of each interval in both axes, points that the build never simulates, in the same decks. It writes `build/reports/constraint-between.md` and fails when a point misses or has no boundary. `make test` runs it last. A yield-level table is its nominal table shifted by one margin, so its error between points is the nominal table's. A library of a supply that no deck simulated has no deck window of its own, so the gate fails on its constraint tables until interpolated supplies carry one.

In the CI build at 429f5f1 the tt_025C_0v60 library holds the latch with min_pulse_width alone. Its pulse index gained 822.2, 412.9, 208.2 and 105.9 ns in four rounds and then passed every middle, and the gate passed all six of its points. Each of the four setup and hold tables missed one to three of its four middles, so they are left out there and listed. At ss_n40C_1v28 every table passed its middles on the three-point indices, but the CI sample leaves the latch out of every library of that corner.

The montecarlo step then bisects the boundary of every mismatch sample at the centre of each table, in decks whose instances each move their own edge. The margin is the larger of the counted boundary and the 99.9% point of the fitted boundary distribution at its upper 95% confidence bound, and that value less the nominal boundary shifts the whole table. That distribution is a normal, or a three-parameter log-normal whose shift is fitted by maximum likelihood, taken only where twice its log-likelihood gain over the normal passes 3.84, the 95% point of chi-square with one degree of freedom. The log-normal's bound holds its fitted shift fixed. No shift is taken from the boundaries' own extremes, so the margin moves with the boundaries and does not depend on where zero lies. A sample with no boundary inside its bracket is a miss that blocks the margin of its table, and so is a written value beyond the reference edge, where no deck can check it. The latch is then left out of the yield-level libraries of that corner and listed. The written value then runs once on every sample of a separate seed list, and a latch whose written value fails any of them is left out. The margin decks bisect for minutes in one process each, so they start ahead of the sample decks that are ready with them, and each latch's check decks start as soon as its margins are known. `build/reports/latch-margins.md` gives each margin with what its sample count can show.

`palsub margins CONFIG` runs the margin and check decks alone after the nominal step, in pools of their own, and writes the same records and report. The CI sample leaves the latch's tt_025C_0v60 margins to the release, so `configs/latch-tt.toml` holds the latch alone at that corner with the CI counts, and `reports/latch-margins.md` is written by `tools/margins_report.py` from the CI build at ss_n40C_1v28 and that run at tt_025C_0v60.

On the lattice the latch's D to Q arc runs with SLEEP_B high, as a buffer would. Its SLEEP_B to Q arc needs a stimulus that alter can change, so the sample deck drives SLEEP_B with one periodic pulse that starts high and goes low twice, and D with a pulse that rises in the first low phase and falls in the second. Each rising SLEEP_B edge then follows the same settled state as in the nominal deck's PWL stimulus, and with the nominal models the two decks gave delays and slews within 0.01% of each other at one point of ss_n40C_1v28. `tests/test_latch_samples.py` runs that pair and holds it to 0.5%. The stored values take leakage decks of their own, one per stored value and seed list, each steered by a `.nodeset` on the two storage nodes and Q of every instance, with the same netlist and seed as the transients. Q is read on every instance at every gmin, and an instance that holds the wrong value is a miss of its state.

| `[margin]` key | meaning |
|---|---|
| `instances`, `seed` | the samples whose boundaries set the margin, 20 in CI and 200 in the release |
| `check_seed` | the separate seed list that checks the written value |
| `steps` | bisection steps of each sample |
| `bracket_share` | the range about the nominal boundary, as a share of the window on either side |

## Supplies that were not simulated

`palsub liberty --vdd V CONFIG` writes the nominal and yield-level libraries at a supply V that no deck simulated, into `build/lib/CORNER/` beside the others, from every simulated supply of the same process and temperature. Each simulated supply has its own index, and refinement may give it more points, so every neighbour is first read at common positions in ln(index), normalised from its first to its last index value. The positions are those of the two simulated supplies around V together. A neighbour read off its own grid is read bilinearly in its index values, as OpenSTA reads a table. ln(value) and ln(index) then follow a monotone cubic through the simulated supplies, which is a straight line where there are two. Leakage and capacitance follow the same rule. Setup and hold may be negative, so constraints follow their value instead. A yield-level library is interpolated from the neighbours' yield-level data, and a cell left out at any neighbour is left out at V with that neighbour's reason.

The functional limit is the lowest simulated supply at which the one-sided 95% lower bound (Clopper-Pearson) of the switching yield reaches 99.9% at the centre of every arc of every sampled cell, fit samples and separate lists counted together, and no other point lost a sample. Zero failures show 99.9% from 2,995 samples on. Every other point gives the bound its own count shows in `build/reports/points.csv`. A supply outside the simulated range, or below the functional limit, is refused with an error that names it, and nothing is written. A neighbour file that cannot be read stops it with that file's name. A supply given as `unseen_k` in a `[[corner]]` table of the configuration is written by the liberty step in the same way. The CI sample does not carry one yet, so no signoff run has judged an interpolated library (`signoff/pending`, row `supply-interpolation`).

## Statistical checks

Two checks per corner judge whether the log-normal fits hold, per arc and pooled over the delay class (cell_rise and cell_fall of every arc) at the table centre. The independent seed check sets sigma_ln of the fit against sigma_ln of the separate seed lists, which share no seed with it. The quantile check takes the Harrell-Davis estimate at the n = 3 probability on each separate list of 200 and sets it against the value the same estimator gives on 200 draws of the fitted log-normal, in ln units, and the early quantile check does the same at the n = -3 probability. Each class figure is a mean and a mean square less its sampling variance, with bounds of 0.05 and 0.05 squared, and each arc's own difference has the bound 0.05.

The 95% intervals come from the measured data. The fit's error comes from resampling the fit samples with replacement, alike for the arcs of one cell, and repeating equation 1. The separate lists' error comes from the spread between whole lists, with Student's t, so a corner needs at least three lists. A 200-sample list is never resampled inside, because at the n = 3 probability Harrell-Davis puts 0.93 of its weight on the sample maximum and a resample leaves that out 37% of the time. Draws of the fitted log-normal give only the estimator's expected value. A figure passes when its interval lies inside the bound, fails when it lies outside and is undecided otherwise.

An arc whose own interval lies wholly outside the bound, in the seed check or in a library's quantile check, leaves its cell out of that yield-level library (n3 for the quantile check, n3_early for the early one, both for the seed check). The class figures are then taken again over the arcs that remain. A library whose class figure fails, or stays undecided where no count within the configured bound decides a correct log-normal, is not written. A class figure that stays undecided where a larger count would decide leaves the library written, and stands in `signoff/pending` under its key, such as `quantile-check/tt_025C_0v60/n3/square`, with that count. CI checks both kinds of row. The separate lists depend on no round of the lattice, so their decks start with the first round. The report also gives a tail score per table (the skewness of ln(value) and a fit of the top fifth against normal scores, read at n = 3, over the fitted quantile).

The second simulation of sigma runs in `make test` after signoff, as `tools/sigma_check.py`. It sets sigma/mean of inputiso1p_1 A to X cell_rise at the table centre of tt_025C_0v60 against signoff's own 200-sample mismatch run of that arc (the stretch row `inputiso1p_rise_spread` of `signoff/ci.toml`) and against a hand estimate from the kit's threshold mismatch coefficient over sqrt(W L) and n kT/q (`palsub/mismatch.py`). Each must lie within a factor of 1.5, or the test fails.

| `[checks]` key | meaning |
|---|---|
| `quantile_seeds` | the separate seed lists at the centre, `list_samples` over `instances` seeds a list |
| `list_samples` | samples a separate list, 200 |
| `bootstrap_draws`, `bootstrap_seed` | the draws of both checks' intervals |
| `most_fit_samples`, `most_lists` | the count bound of the search for counts that decide |

## Leakage

Leakage is read per state and supply pin from operating points. Each state runs down a gmin ladder from 1e-15 and is read at the first gmin whose power-pin currents agree with those of the coarser one within 1%. The kit's plain netlists give no diffusion area or perimeter, so every reverse-biased junction carries the device models' fixed saturation current of 1e-14 A. The libraries keep that figure, because signoff simulates the plain netlist, and say so in a comment. The junction step measures how much of each state's current it is.

## Tools needed

These must be on PATH: `ngspice`, `magic`, `sta` (OpenSTA), `yosys` and `signoff`, the machine's sign-off command. The kit is read from `$PDK_ROOT/sky130A`. Python packages are pinned in `pyproject.toml` and installed by the Makefile. We use liberty-parser to read the shipped Liberty header.

## Sign-off

`signoff` is the project's sign-off and is needed to run `make test`. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. That list also holds every cell, check and fault of the specification that is not built yet, and CI prints it.

## Layout

| path | contents |
|---|---|
| `palsub/` | the package, with the deck templates in `palsub/decks/` |
| `configs/` | `lpflow.toml` (the release), `ci.toml` (the CI sample), `kit-median.toml` and `latch-tt.toml` (the latch's margins at tt_025C_0v60 with the CI counts) |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `lib/` | Liberty samples of the CI build, generated by `make test` and copied by `cp build/lib/*/*.lib lib/` |
| `reports/` | short reports, each naming the run that made it |
| `tools/` | the report writers and the CI tools, `budgets.py` for the timing report, `check_report.py` for the check-point report, `heldout.py` for a held-out run at one table point, `margins_report.py` for the latch margin report and `pending.py` for the check of `signoff/pending` |
| `doc/` | the design review table |
| `tests/` | pytest files, `cases/` for our inputs, `faults/` for planted test bugs |
