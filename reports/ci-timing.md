# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision b05f8c5, seeds 1001,1002, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 184 |
| ci-build | 2286 |
| signoff-ci | 112 |
| sigma-check | 0 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 2.7 |
| conventions | 0.2 |
| nominal | 433.2 |
| junction | 4.9 |
| montecarlo | 1824.4 |
| fit | 2.6 |
| checks | 16.7 |
| liberty | 0.1 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 2.6 | 78 | threshold_ss_n40_pfet_01v8 |
| pilot | 20 | 4.0 | 87 | pilot_ss_n40C_1v28_lpflow_inputisolatch_1_SLEEP_B |
| grid | 24 | 110.0 | 1258 | grid_tt_025C_0v60_lpflow_inputisolatch_1_SLEEP_B |
| mid | 24 | 65.1 | 1011 | mid_tt_025C_0v60_lpflow_inputisolatch_1_SLEEP_B |
| capacitance | 6 | 3.2 | 80 | capacitance_ss_n40C_1v28_lpflow_inputisolatch_1 |
| leakage | 8 | 3.8 | 80 | leakage_ss_n40C_1v28_lpflow_inputisolatch_1_0 |
| junction | 8 | 3.9 | 78 | junction_tt_025C_0v60_lpflow_inputiso1p_1 |
| spread | 5 | 7.9 | 148 | spread_tt_025C_0v60_lpflow_inputisolatch_1_901_0 |
| sample | 243 | 165.8 | 665 | sample3_tt_025C_0v60_lpflow_inputisolatch_1_1011_6 |
| lists | 82 | 68.6 | 624 | lists_tt_025C_0v60_lpflow_inputisolatch_1_1104_0 |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 40 | 100 | 411 | 13.80 | 255 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 63 | 198 | 764 | 12.96 | 253 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 53 | 150 | 639 | 14.27 | 263 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 93 | 305 | 1216 | 13.35 | 258 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 16 | 81 | 265 | 6606 | 31.35 | 665 |
