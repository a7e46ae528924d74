# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 2f4186c, seeds 1001,1002, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 116 |
| ci-build | 469 |
| signoff-ci | 32 |
| sigma-check | 0 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 3.0 |
| conventions | 0.2 |
| nominal | 79.0 |
| junction | 3.0 |
| montecarlo | 371.9 |
| fit | 2.3 |
| checks | 8.6 |
| liberty | 0.1 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 2.9 | 77 | threshold_tt_25_pfet_01v8_hvt |
| pilot | 16 | 3.3 | 80 | pilot_tt_025C_0v60_lpflow_inputiso0n_1_A |
| grid | 18 | 22.1 | 751 | grid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| mid | 18 | 17.0 | 636 | mid_tt_025C_0v60_lpflow_inputiso1p_1_A |
| capacitance | 4 | 3.2 | 80 | capacitance_ss_n40C_1v28_lpflow_inputiso1p_1 |
| leakage | 4 | 3.0 | 80 | leakage_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| junction | 4 | 2.6 | 77 | junction_tt_025C_0v60_lpflow_inputiso1p_1 |
| spread | 4 | 2.9 | 80 | spread_tt_025C_0v60_lpflow_inputiso1p_1_901_0 |
| sample | 180 | 25.9 | 263 | sample1_tt_025C_0v60_lpflow_clkbufkapwr_2_1001_3 |
| lists | 65 | 8.1 | 254 | lists_tt_025C_0v60_lpflow_clkbufkapwr_2_1113_0 |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 40 | 100 | 370 | 12.44 | 255 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 63 | 198 | 658 | 11.17 | 253 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 53 | 150 | 524 | 11.70 | 263 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 93 | 305 | 1015 | 11.15 | 258 |
