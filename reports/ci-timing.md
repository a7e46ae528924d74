# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 66af9eb, seeds 1001,1002, on a machine with 8 cores, with 8 workers.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 280 |
| ci-build | 4435 |
| signoff-ci | 687 |
| sigma-check | 0 |
| make test | 5402 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below. Deck seconds are the wall time of each ngspice run, added over the runs of the step.

| palsub step | wall seconds | decks | deck seconds | workers busy |
|---|---|---|---|---|
| thresholds | 10.4 | 8 | 71 | 86% |
| conventions | 0.8 | 0 | 0 | n/a |
| nominal | 590.2 | 202 | 4,263 | 90% |
| junction | 13.3 | 8 | 63 | 60% |
| montecarlo | 3,770.7 | 261 | 28,982 | 96% |
| fit | 11.2 | 0 | 0 | n/a |
| checks | 34.3 | 0 | 0 | n/a |
| liberty | 0.4 | 0 | 0 | n/a |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | deck seconds | longest seconds | peak MB | largest deck |
|---|---|---|---|---|---|
| threshold | 8 | 71 | 10.1 | 78 | threshold_ss_n40_pfet_01v8 |
| pilot | 20 | 206 | 14.5 | 87 | pilot_ss_n40C_1v28_lpflow_clkinvkapwr_8_A_0 |
| grid | 80 | 1313 | 56.4 | 173 | grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6 |
| mid | 74 | 1430 | 56.2 | 162 | mid_tt_025C_0v60_lpflow_inputisolatch_1_D_5 |
| capacitance | 6 | 48 | 9.0 | 80 | capacitance_tt_025C_0v60_lpflow_inputiso1p_1 |
| leakage | 8 | 56 | 9.3 | 80 | leakage_ss_n40C_1v28_lpflow_inputisolatch_1_1 |
| constraint | 14 | 1211 | 103.9 | 104 | constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse |
| junction | 8 | 63 | 10.7 | 78 | junction_tt_025C_0v60_lpflow_inputisolatch_1_0 |
| spread | 5 | 62 | 22.8 | 148 | spread_ss_n40C_1v28_lpflow_inputisolatch_1_901_0 |
| sample | 163 | 22830 | 424.8 | 637 | sample1_ss_n40C_1v28_lpflow_inputisolatch_1_1011_9 |
| lists | 81 | 3321 | 147.0 | 601 | lists_ss_n40C_1v28_lpflow_inputisolatch_1_1115_0 |
| margin | 6 | 2298 | 421.5 | 265 | margin_ss_n40C_1v28_lpflow_inputisolatch_1_pulse_rise_1 |
| margincheck | 6 | 472 | 95.5 | 266 | margincheck_ss_n40C_1v28_lpflow_inputisolatch_1_pulse_rise_1 |

## Nominal step

A nominal deck runs up to 4 slews one after another, each with at most 16 instances, under a bound of 600 MB a deck.

| figure | value |
|---|---|
| nominal step wall time | 590 s |
| deck seconds, 202 decks | 4,263 s, so the 8 workers were busy 90% of the time |
| longest deck | 104 s (constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse) |
| peak memory of one deck | 173 MB (grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6) |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 31 | 100 | 1453 | 48.83 | 256 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 42 | 198 | 2532 | 42.97 | 255 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 16 | 78 | 198 | 15862 | 100.96 | 637 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 38 | 150 | 2027 | 45.28 | 263 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 60 | 305 | 4338 | 47.66 | 258 |
