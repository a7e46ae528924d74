# CI timing and memory

Written by `python -m palsub.budgets` at the end of `make test`, revision b49a9a5, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 67 |
| ci-build | 144 |
| signoff-ci | 49 |

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 6.3 |
| conventions | 0.1 |
| nominal | 114.7 |
| montecarlo | 21.0 |
| fit | 0.0 |
| liberty | 0.0 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | decks | longest seconds | peak MB | largest deck |
|---|---|---|---|---|
| threshold | 8 | 6.2 | 98 | threshold_tt_25_pfet_01v8_hvt |
| pilot | 6 | 6.5 | 98 | pilot_ss_n40C_1v28_lpflow_clkbufkapwr_2_A |
| grid | 6 | 43.5 | 564 | grid_tt_025C_0v60_lpflow_clkbufkapwr_2_A |
| mid | 6 | 25.3 | 468 | mid_tt_025C_0v60_lpflow_clkbufkapwr_2_A |
| capacitance | 4 | 6.7 | 98 | capacitance_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| leakage | 4 | 6.5 | 98 | leakage_ss_n40C_1v28_lpflow_clkbufkapwr_2 |
| spread | 4 | 8.7 | 102 | spread_ss_n40C_1v28_lpflow_clkbufkapwr_2_901 |
| sample | 8 | 12.1 | 153 | sample_tt_025C_0v60_lpflow_inputiso1p_1_1001 |
