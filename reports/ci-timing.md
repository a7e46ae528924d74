# CI timing and memory

Written by `tools/budgets.py` from the CI build of configuration ci at revision 5fcd47e, seeds 1001,1002, on a machine with 8 cores.

## Wall time per CI step

| step | seconds |
|---|---|
| pytest | 181 |
| ci-build | 1259 |
| signoff-ci | 83 |
| sigma-check | 0 |

signoff's verdict in that run was SIGNOFF OPEN.

The CI build splits into the palsub steps below.

| palsub step | seconds |
|---|---|
| thresholds | 2.4 |
| conventions | 0.2 |
| nominal | 191.9 |
| junction | 3.2 |
| montecarlo | 1045.1 |
| fit | 2.1 |
| checks | 12.7 |
| liberty | 0.1 |

## ngspice decks

Peak memory is the resident set of each ngspice process, read by wait4.

| deck kind | runs | deck seconds | longest seconds | peak MB | largest deck |
|---|---|---|---|---|---|
| threshold | 8 | 16 | 2.3 | 77 | threshold_ss_n40_special_nfet_01v8 |
| pilot | 20 | 49 | 3.0 | 87 | pilot_ss_n40C_1v28_lpflow_clkinvkapwr_8_A_0 |
| grid | 176 | 498 | 5.6 | 173 | grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6 |
| mid | 168 | 524 | 5.8 | 162 | mid_tt_025C_0v60_lpflow_inputisolatch_1_D_4 |
| capacitance | 6 | 12 | 2.1 | 80 | capacitance_tt_025C_0v60_lpflow_clkbufkapwr_2 |
| leakage | 8 | 15 | 2.0 | 80 | leakage_ss_n40C_1v28_lpflow_inputisolatch_1_1 |
| constraint | 14 | 333 | 28.4 | 104 | constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse |
| junction | 8 | 17 | 2.6 | 78 | junction_ss_n40C_1v28_lpflow_inputisolatch_1_1 |
| spread | 5 | 17 | 6.6 | 148 | spread_tt_025C_0v60_lpflow_inputisolatch_1_901_0 |
| sample | 353 | 5918 | 49.9 | 664 | sample1_tt_025C_0v60_lpflow_inputisolatch_1_1011_17 |
| lists | 82 | 761 | 31.5 | 624 | lists_tt_025C_0v60_lpflow_inputisolatch_1_1104_0 |
| margin | 12 | 735 | 66.7 | 265 | margin_tt_025C_0v60_lpflow_inputisolatch_1_pulse_rise_1 |
| margincheck | 12 | 152 | 14.1 | 267 | margincheck_tt_025C_0v60_lpflow_inputisolatch_1_pulse_rise_1 |
| bench | 156 | 341 | 5.0 | 174 | bench_decks_bench_tt_025C_0v60_lpflow_inputisolatch_1_D_1 |

## Nominal step

The nominal decks hold one slew each and at most 16 instances, under a bound of 600 MB a deck.

| figure | value |
|---|---|
| nominal step wall time | 192 s |
| deck seconds, 392 decks | 1,431 s, so the 8 workers were busy 93% of the time |
| longest deck | 28 s (constraint_ss_n40C_1v28_lpflow_inputisolatch_1_pulse) |
| peak memory of one deck | 173 MB (grid_tt_025C_0v60_lpflow_inputisolatch_1_D_6) |

## Monte Carlo cost

Cost per transistor and point is the sample decks' seconds over transistors times instances times transients, model loading included.

| corner | cell | transistors | decks | transients | deck seconds | ms per transistor and point | peak MB |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 40 | 100 | 290 | 9.75 | 254 |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 63 | 198 | 540 | 9.16 | 254 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 6 | 53 | 150 | 445 | 9.94 | 262 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6 | 93 | 305 | 826 | 9.07 | 258 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 16 | 191 | 301 | 4595 | 19.18 | 664 |
