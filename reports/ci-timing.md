# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 77ec9a7, seeds 1001,1002, on a machine with 8 cores, with 8 workers.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 195 |
| ci-build | 5405 |
| signoff-ci | 272 |
| make test | 5872 |

signoff's verdict in that run was SIGNOFF FAIL.

The CI build splits into the palsub steps below. Deck seconds are the wall time of each ngspice run, added over the runs of the step.

| palsub step | wall seconds | decks | deck seconds | workers busy |
|---|---|---|---|---|
| thresholds | 9.0 | 8 | 61 | 85% |
| conventions | 0.6 | 0 | 0 | n/a |
| nominal | 636.6 | 202 | 4,695 | 92% |
| junction | 13.5 | 8 | 79 | 73% |
| montecarlo | 4,708.2 | 261 | 36,250 | 96% |
| fit | 9.0 | 0 | 0 | n/a |
| checks | 25.0 | 0 | 0 | n/a |
| liberty | 0.2 | 0 | 0 | n/a |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | deck seconds | longest seconds | peak MB | largest deck |
|---|---|---|---|---|---|
| threshold | 8 | 61 | 8.8 | 77 | threshold_tt_25_pfet_01v8_hvt |
| pilot | 20 | 186 | 12.6 | 87 | pilot_ss_n40C_1v28_lpflow_clkinvkapwr_8_A_0 |
| grid | 80 | 1423 | 45.1 | 173 | grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6 |
| mid | 74 | 1509 | 68.3 | 162 | mid_tt_025C_0v60_lpflow_inputisolatch_1_D_4 |
| capacitance | 6 | 56 | 10.1 | 80 | capacitance_tt_025C_0v60_lpflow_clkbufkapwr_2 |
| leakage | 8 | 67 | 10.1 | 80 | leakage_ss_n40C_1v28_lpflow_inputiso1p_1 |
| constraint | 14 | 1454 | 123.1 | 104 | constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse |
| junction | 8 | 79 | 10.8 | 77 | junction_tt_025C_0v60_lpflow_inputiso1p_1 |
| spread | 5 | 75 | 26.3 | 148 | spread_ss_n40C_1v28_lpflow_inputisolatch_1_901_0 |
| sample | 163 | 27056 | 501.5 | 637 | sample1_ss_n40C_1v28_lpflow_inputisolatch_1_1011_9 |
| lists | 81 | 5515 | 239.0 | 601 | lists_ss_n40C_1v28_lpflow_inputisolatch_1_1115_0 |
| margin | 6 | 2990 | 536.4 | 265 | margin_ss_n40C_1v28_lpflow_inputisolatch_1_pulse_rise_1 |
| margincheck | 6 | 614 | 114.2 | 266 | margincheck_ss_n40C_1v28_lpflow_inputisolatch_1_pulse_rise_1 |

## Nominal step

A nominal deck runs up to 4 slews one after another, each with at most 16 instances, under a bound of 600 MB a deck.

| figure | value |
|---|---|
| nominal step wall time | 637 s |
| deck seconds, 202 decks | 4,695 s, so the 8 workers were busy 92% of the time |
| longest deck | 123 s (constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse) |
| peak memory of one deck | 173 MB (grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6) |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 31 | 100 | 1741 | 58.50 | 256 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 42 | 198 | 3108 | 52.75 | 255 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 16 | 78 | 198 | 20351 | 129.53 | 637 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 38 | 150 | 2607 | 58.24 | 263 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 60 | 305 | 4839 | 53.17 | 258 |
