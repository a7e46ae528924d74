# CI timing and memory

Written by `python -m palsub.budgets` at the end of `make test`, revision 64a462d, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 88 |
| ci-build | 200 |
| signoff-ci | 43 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 5.7 |
| conventions | 0.5 |
| nominal | 174.3 |
| montecarlo | 18.3 |
| fit | 0.0 |
| liberty | 0.0 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 5.5 | 77 | threshold_ss_n40_nfet_01v8 |
| pilot | 16 | 6.9 | 80 | pilot_ss_n40C_1v28_lpflow_inputiso0n_1_SLEEP_B |
| grid | 24 | 51.5 | 750 | grid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| mid | 24 | 36.4 | 636 | mid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| capacitance | 4 | 6.7 | 80 | capacitance_tt_025C_0v60_lpflow_clkbufkapwr_2 |
| leakage | 4 | 7.0 | 80 | leakage_tt_025C_0v60_lpflow_inputiso1p_1 |
| spread | 4 | 7.4 | 84 | spread_tt_025C_0v60_lpflow_inputiso1p_1_901 |
| sample | 8 | 10.6 | 152 | sample_tt_025C_0v60_lpflow_inputiso1p_1_1001 |
