# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 6dd33b6, seeds 1001,1002, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 90 |
| ci-build | 418 |
| signoff-ci | 29 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 2.6 |
| conventions | 0.2 |
| nominal | 85.7 |
| junction | 3.4 |
| montecarlo | 322.3 |
| fit | 2.6 |
| liberty | 0.1 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 2.5 | 77 | threshold_tt_25_pfet_01v8 |
| pilot | 16 | 3.2 | 80 | pilot_ss_n40C_1v28_lpflow_clkbufkapwr_2_A |
| grid | 18 | 26.0 | 750 | grid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| mid | 18 | 26.7 | 636 | mid_tt_025C_0v60_lpflow_inputiso1p_1_A |
| capacitance | 4 | 2.3 | 80 | capacitance_tt_025C_0v60_lpflow_inputiso1p_1 |
| leakage | 4 | 2.1 | 80 | leakage_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| junction | 4 | 2.9 | 77 | junction_ss_n40C_1v28_lpflow_inputiso1p_1 |
| spread | 4 | 4.0 | 80 | spread_ss_n40C_1v28_lpflow_clkbufkapwr_2_901_0 |
| sample | 180 | 25.3 | 263 | sample0_tt_025C_0v60_lpflow_clkbufkapwr_2_1001_2 |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 24 | 84 | 291 | 11.67 | 255 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 47 | 166 | 541 | 10.97 | 253 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 37 | 134 | 485 | 12.13 | 263 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 76 | 272 | 920 | 11.34 | 258 |
