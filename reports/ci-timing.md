# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 6b120d9, seeds 1001,1002, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 77 |
| ci-build | 107 |
| signoff-ci | 32 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 2.8 |
| conventions | 0.2 |
| nominal | 85.1 |
| junction | 3.5 |
| montecarlo | 14.3 |
| fit | 0.0 |
| liberty | 0.0 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 2.7 | 77 | threshold_tt_25_pfet_01v8_hvt |
| pilot | 16 | 2.9 | 80 | pilot_tt_025C_0v60_lpflow_inputiso0n_1_A |
| grid | 18 | 24.5 | 751 | grid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| mid | 18 | 25.2 | 636 | mid_tt_025C_0v60_lpflow_inputiso1p_1_A |
| capacitance | 4 | 2.9 | 80 | capacitance_tt_025C_0v60_lpflow_clkbufkapwr_2 |
| leakage | 4 | 2.9 | 80 | leakage_tt_025C_0v60_lpflow_clkbufkapwr_2 |
| spread | 4 | 5.4 | 86 | spread_tt_025C_0v60_lpflow_inputiso1p_1_901 |
| sample | 8 | 8.8 | 157 | sample_tt_025C_0v60_lpflow_inputiso1p_1_1001 |
