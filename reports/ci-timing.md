# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision b946863, seeds 1001,1002, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 131 |
| ci-build | 744 |
| signoff-ci | 83 |
| sigma-check | 0 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 2.2 |
| conventions | 0.2 |
| nominal | 276.4 |
| junction | 2.7 |
| montecarlo | 451.5 |
| fit | 2.1 |
| checks | 8.1 |
| liberty | 0.1 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 2.1 | 77 | threshold_tt_25_nfet_01v8 |
| pilot | 20 | 2.4 | 86 | pilot_ss_n40C_1v28_lpflow_inputisolatch_1_SLEEP_B |
| grid | 24 | 61.8 | 1257 | grid_tt_025C_0v60_lpflow_inputisolatch_1_SLEEP_B |
| mid | 24 | 46.4 | 1011 | mid_tt_025C_0v60_lpflow_inputisolatch_1_SLEEP_B |
| capacitance | 6 | 2.3 | 80 | capacitance_ss_n40C_1v28_lpflow_inputisolatch_1 |
| leakage | 8 | 1.9 | 80 | leakage_tt_025C_0v60_lpflow_inputisolatch_1_1 |
| junction | 8 | 2.2 | 77 | junction_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| spread | 4 | 2.7 | 80 | spread_ss_n40C_1v28_lpflow_clkbufkapwr_2_901_0 |
| sample | 180 | 19.7 | 263 | sample2_tt_025C_0v60_lpflow_clkbufkapwr_2_1012_10 |
| lists | 65 | 6.0 | 254 | lists_tt_025C_0v60_lpflow_clkbufkapwr_2_1107_0 |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 40 | 100 | 278 | 9.34 | 255 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 63 | 198 | 515 | 8.75 | 254 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 53 | 150 | 428 | 9.56 | 263 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 93 | 305 | 800 | 8.79 | 259 |
