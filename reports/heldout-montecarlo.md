# Held-out Monte Carlo at one table point

We simulated 200 held-out samples of sky130_fd_sc_hd__lpflow_inputiso1p_1 arc A to X at tt_025C_0v60, at slew index [10] (2,165.34 ns) and load index [1] (0.000675307 pF) of the build's nominal index, and compared them with the build's written yield-level entries there. The samples come from the sample decks of the montecarlo step, 50 instances a deck on seeds 6101, 6102, 6103, 6104, which no configuration uses, in transient windows of 14,194, 14,194, 14,194, 14,194 ns. The build is `/work/build-base`, a palsub run of configuration ci, revision c20dc7e, seeds 1001,1002. The decks were written by `tools/heldout.py` in a work tree at revision c20dc7e with uncommitted changes outside palsub only, and ran in `/work/build-base/heldout/tt_025C_0v60_lpflow_inputiso1p_1_A_10_1_6101_6102_6103_6104`.

Each table is fitted by equation 1. The ratio is the written entry over our own fit, and its intervals come from 4,000 resamples of the held-out samples with replacement (seed 6901), each resample taken alike by every table. An entry passes the check-point gate when the 95% interval of the ratio less one lies inside the bound, which is 5% or 2 ps over our fitted value, whichever is larger. It misses when the interval lies wholly outside and is undecided otherwise. The last column counts the held-out samples above an upper entry or below an early one, with the chance of at least as many beyond a true point of that yield level.

## Held-out samples

| table | samples | mean (ns) | sigma_ln |
|---|---|---|---|
| cell_rise | 200 | 1,239 | 0.3205 |
| cell_fall | 200 | 1,636 | 0.0801 |
| rise_transition | 200 | 80.05 | 0.4204 |
| fall_transition | 200 | 75.12 | 0.0906 |

## palsub_lpflow__tt_025C_0v60__n3

Compared with the entries that the build's fit gives through liberty.level_cell, because the build wrote no library palsub_lpflow__tt_025C_0v60__n3. The liberty step left it out, the library is not written, because the quantile check's class mean over the remaining arcs fails (0.2392, 95% interval 0.06453 to 0.4328).

| table | written (ns) | own fit (ns) | ratio | 90% interval | 95% interval | bound | verdict | samples beyond |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 2,682 | 3,079 | 0.871 | 0.769 to 0.994 | 0.747 to 1.010 | 5.0% | undecided | 2 of 200 above (chance 0.03) |
| cell_fall | 2,086 | 2,073 | 1.006 | 0.988 to 1.028 | 0.984 to 1.032 | 5.0% | pass | 0 of 200 above (chance 1) |
| rise_transition | 138.9 | 258.6 | 0.537 | 0.351 to 1.315 | 0.326 to 1.395 | 5.0% | undecided | 3 of 200 above (chance 0.0026) |
| fall_transition | 93.25 | 98.19 | 0.950 | 0.896 to 1.007 | 0.887 to 1.015 | 5.0% | undecided | 4 of 200 above (chance 0.00017) |

## palsub_lpflow__tt_025C_0v60__n3_early

Compared with the entries that the build's fit gives through liberty.level_cell, because the build wrote no library palsub_lpflow__tt_025C_0v60__n3_early. The liberty step left it out, the statistical checks miss at its own arcs, early quantile check lpflow_inputiso1p_1 A->X cell_rise +0.4352, 95% interval +0.0707 to +0.7143; early quantile check lpflow_inputiso1p_1 SLEEP->X cell_rise +0.6197, 95% interval +0.0518 to +1.1749.

| table | written (ns) | own fit (ns) | ratio | 90% interval | 95% interval | bound | verdict | samples beyond |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 552.2 | 450.2 | 1.227 | 1.066 to 1.398 | 1.043 to 1.434 | 5.0% | undecided | 2 of 200 below (chance 0.03) |
| cell_fall | 1,287 | 1,282 | 1.004 | 0.979 to 1.027 | 0.975 to 1.032 | 5.0% | pass | 1 of 200 below (chance 0.24) |
| rise_transition | 42.02 | 20.76 | 2.024 | 0.769 to 3.265 | 0.727 to 3.520 | 5.0% | undecided | 0 of 200 below (chance 1) |
| fall_transition | 58.07 | 57 | 1.019 | 0.971 to 1.067 | 0.965 to 1.078 | 5.0% | undecided | 0 of 200 below (chance 1) |
