# Check points

Written by `tools/check_report.py` from the check points of the builds below. A check point compares the written yield-level entry with the fitted quantile at that point, by the 95% interval of their paired bootstrap difference against 5% or 2 ps. The points column counts every lattice and check point of every arc, and the lowest functional yield is the least share of samples that switched within the largest window at any of them.

## Build folder build

Configuration ci at revision c20dc7e, seeds 1001,1002, 50 instances a deck.

| corner | pass | undecided | miss | functional | paired samples | points | lowest functional yield | widest passing interval |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | 58 | 3 | 3 | 0 | 150 | 88 | 1.0000 | lpflow_inputiso1p_1 A->X fall_transition early [1][6]: -3.3% (-3.8% to -2.7%) |
| tt_025C_0v60 | 48 | 0 | 0 | 0 | 150 | 111 | 1.0000 | lpflow_inputiso1p_1 SLEEP->X fall_transition early [9][6]: -3.9% (-5.0% to -2.6%) |

### Third check points

Each arc's third check point lies at the index point nearest the geometric middle of the slew and load interval whose midpoint lay furthest from its bilinear estimate in the first round of nominal refinement, off the lattice lines. The worst midpoint column gives the table of that midpoint and its estimate's error against the simulated value, in percent and in shares of the arc bound. The verdict is the worst over the point's tables, levels and kinds, and a third point that fell on a fixed one is judged by that point's rows.

| corner | cell | arc | point | slew (ns) | load (pF) | first-round interval | worst midpoint | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | lpflow_clkbufkapwr_2 | A->X | [4][1], fixed point 2 | 0.766 | 0.001304 | slew 0.766 to 2.226 ns, load 0.0005 to 0.001304 pF | fall_transition +2.9%, 0.59 of the bound | miss in 1 of 8 rows |
| ss_n40C_1v28 | lpflow_inputiso1p_1 | A->X | [6][1] | 4.347 | 0.0008506 | slew 2.226 to 6.468 ns, load 0.0005 to 0.001201 pF | fall_transition +7.4%, 1.49 of the bound | miss in 2 of 8 rows |
| ss_n40C_1v28 | lpflow_inputiso1p_1 | SLEEP->X | [6][1] | 4.347 | 0.0008506 | slew 2.226 to 6.468 ns, load 0.0005 to 0.001201 pF | fall_transition +3.9%, 0.78 of the bound | undecided in 2 of 8 rows |
| tt_025C_0v60 | lpflow_inputiso1p_1 | A->X | [9][8] | 1,609 | 0.0118 | slew 1,053 to 3,278 ns, load 0.006933 to 0.01666 pF | fall_transition +7.4%, 1.49 of the bound | pass |
| tt_025C_0v60 | lpflow_inputiso1p_1 | SLEEP->X | [9][6] | 1,609 | 0.00491 | slew 1,053 to 3,278 ns, load 0.002886 to 0.006933 pF | fall_transition +8.7%, 1.75 of the bound | pass |
