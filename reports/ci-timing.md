# CI timing and memory

Written by `python -m palsub.budgets` at the end of `make test`, revision 0fff069, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 60 |
| ci-build | 126 |
| signoff-ci | 29 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 3.5 |
| conventions | 0.3 |
| nominal | 109.7 |
| montecarlo | 11.3 |
| fit | 0.0 |
| liberty | 0.0 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 3.4 | 77 | threshold_ss_n40_pfet_01v8_hvt |
| pilot | 16 | 3.7 | 80 | pilot_ss_n40C_1v28_lpflow_isobufsrc_4_SLEEP |
| grid | 18 | 29.9 | 750 | grid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| mid | 18 | 24.7 | 636 | mid_tt_025C_0v60_lpflow_inputiso1p_1_SLEEP |
| capacitance | 4 | 3.6 | 80 | capacitance_ss_n40C_1v28_lpflow_inputiso1p_1 |
| leakage | 4 | 3.4 | 80 | leakage_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| spread | 4 | 4.5 | 84 | spread_tt_025C_0v60_lpflow_inputiso1p_1_901 |
| sample | 8 | 6.6 | 152 | sample_tt_025C_0v60_lpflow_inputiso1p_1_1001 |
