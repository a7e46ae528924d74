# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 7f5693d, seeds 1001,1002, on a machine with 8 cores, with 8 workers.

## Budget

The CI budget is counted in units of the mean seconds of one deck of the build's own thresholds step. In this build the unit is 8.63 s over 8 threshold decks.

`make test` took 2,172 s, which is 251.7 units, within the limit of 300 units on 8 cores.

## Wall time per CI step

| step | seconds | units |
|---|---|---|
| pytest | 261 | 30.2 |
| ci-build | 1598 | 185.2 |
| signoff-ci | 313 | 36.3 |
| sigma-check | 0 | 0.0 |
| make test | 2172 | 251.7 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below. Deck seconds are the wall time of each ngspice run, added over the runs of the step.

| palsub step | wall seconds | units | decks | deck seconds | workers busy |
|---|---|---|---|---|---|
| thresholds | 10.0 | 1.2 | 8 | 69 | 86% |
| conventions | 0.5 | 0.1 | 0 | 0 | n/a |
| nominal | 705.3 | 81.7 | 202 | 5,105 | 90% |
| junction | 14.1 | 1.6 | 8 | 86 | 76% |
| montecarlo | 838.1 | 97.1 | 125 | 6,228 | 93% |
| fit | 3.6 | 0.4 | 0 | 0 | n/a |
| checks | 23.9 | 2.8 | 0 | 0 | n/a |
| liberty | 0.2 | 0.0 | 0 | 0 | n/a |

## Monte Carlo rounds

A round's span runs from the start of its first deck to the end of its last. Rounds overlap, because a cell's next round starts as soon as its own decks are done, so the workers' busy share counts the seconds of every deck inside the span, over the workers times the span.

| round | decks | starts after seconds | span seconds | span units | workers busy |
|---|---|---|---|---|---|
| spread | 3 | 0.0 | 10.2 | 1.2 | 34% |
| sample0 | 11 | 10.5 | 277.4 | 32.1 | 97% |
| lists | 41 | 51.3 | 188.2 | 21.8 | 100% |
| sample1 | 14 | 220.0 | 213.3 | 24.7 | 97% |
| sample2 | 22 | 287.1 | 402.1 | 46.6 | 97% |
| sample3 | 34 | 371.6 | 464.5 | 53.8 | 91% |

## Beside a run under taskset -c 0,1

The same make test under taskset -c 0,1, from the CI build of configuration ci at revision 7f5693d, seeds 1001,1002, with 2 workers. Its units are of its own threshold decks.

`make test` took 5,212 s, which is 618.3 units, within the limit of 1,600 units on two cores.

| figure | 8 workers | 2 workers |
|---|---|---|
| threshold-deck unit | 8.63 s over 8 threshold decks | 8.43 s over 8 threshold decks |
| pytest wall seconds | 261 | 498 |
| pytest units | 30.2 | 59.1 |
| ci-build wall seconds | 1598 | 4243 |
| ci-build units | 185.2 | 503.3 |
| signoff-ci wall seconds | 313 | 470 |
| signoff-ci units | 36.3 | 55.8 |
| sigma-check wall seconds | 0 | 1 |
| sigma-check units | 0.0 | 0.1 |
| make test wall minutes | 36.2 | 86.9 |
| make test units | 251.7 | 618.3 |
| palsub thresholds wall time | 10.0 s, 1.2 units | 34.8 s, 4.1 units |
| palsub conventions wall time | 0.5 s, 0.1 units | 0.7 s, 0.1 units |
| palsub nominal wall time | 705.3 s, 81.7 units | 1,944.3 s, 230.6 units |
| palsub junction wall time | 14.1 s, 1.6 units | 37.7 s, 4.5 units |
| palsub montecarlo wall time | 838.1 s, 97.1 units | 2,202.3 s, 261.2 units |
| palsub fit wall time | 3.6 s, 0.4 units | 4.2 s, 0.5 units |
| palsub checks wall time | 23.9 s, 2.8 units | 16.8 s, 2.0 units |
| palsub liberty wall time | 0.2 s, 0.0 units | 0.2 s, 0.0 units |
| spread workers busy | 34% | 80% |
| sample0 workers busy | 97% | 100% |
| lists workers busy | 100% | 100% |
| sample1 workers busy | 97% | 100% |
| sample2 workers busy | 97% | 100% |
| sample3 workers busy | 91% | 98% |
| threshold deck seconds | 8 decks, 69 s | 8 decks, 67 s |
| pilot deck seconds | 20 decks, 200 s | 20 decks, 170 s |
| grid deck seconds | 80 decks, 1,528 s | 80 decks, 1,218 s |
| mid deck seconds | 74 decks, 1,820 s | 74 decks, 1,334 s |
| capacitance deck seconds | 6 decks, 66 s | 6 decks, 54 s |
| leakage deck seconds | 8 decks, 82 s | 8 decks, 70 s |
| constraint deck seconds | 14 decks, 1,409 s | 14 decks, 978 s |
| junction deck seconds | 8 decks, 86 s | 8 decks, 69 s |
| spread deck seconds | 3 decks, 28 s | 3 decks, 28 s |
| sample deck seconds | 81 decks, 5,364 s | 81 decks, 3,726 s |
| lists deck seconds | 41 decks, 836 s | 41 decks, 609 s |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | deck seconds | longest seconds | peak MB | largest deck |
|---|---|---|---|---|---|
| threshold | 8 | 69 | 9.7 | 77 | threshold_ss_n40_pfet_01v8 |
| pilot | 20 | 200 | 13.9 | 87 | pilot_ss_n40C_1v28_lpflow_clkinvkapwr_8_A_0 |
| grid | 80 | 1528 | 58.9 | 173 | grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6 |
| mid | 74 | 1820 | 84.5 | 162 | mid_tt_025C_0v60_lpflow_inputisolatch_1_D_5 |
| capacitance | 6 | 66 | 12.5 | 80 | capacitance_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| leakage | 8 | 82 | 12.1 | 80 | leakage_tt_025C_0v60_lpflow_inputisolatch_1_1 |
| constraint | 14 | 1409 | 131.0 | 104 | constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse |
| junction | 8 | 86 | 12.2 | 77 | junction_ss_n40C_1v28_lpflow_inputisolatch_1_1 |
| spread | 3 | 28 | 10.1 | 80 | spread_ss_n40C_1v28_lpflow_inputiso1p_1_901_0 |
| sample | 81 | 5364 | 160.4 | 245 | sample2_tt_025C_0v60_lpflow_inputiso1p_1_1012_2 |
| lists | 41 | 836 | 50.0 | 237 | lists_tt_025C_0v60_lpflow_inputiso1p_1_1101_0_window1 |

## Nominal step

A nominal deck runs up to 4 slews one after another, each with at most 16 instances, under a bound of 600 MB a deck.

| figure | value |
|---|---|
| nominal step wall time | 705 s |
| deck seconds, 202 decks | 5,105 s, so the 8 workers were busy 90% of the time |
| longest deck | 131 s (constraint_ss_n40C_1v28_lpflow_inputisolatch_1_hold_0) |
| peak memory of one deck | 173 MB (grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6) |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 27 | 96 | 958 | 33.55 | 241 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 38 | 190 | 1980 | 35.04 | 241 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 60 | 305 | 3289 | 36.14 | 245 |
