# Check points

Written by `tools/check_report.py` from the check points of the builds below. A check point compares the written yield-level entry with the fitted quantile at that point, by the 95% interval of their paired bootstrap difference against 5% or 2 ps. The points column counts every lattice and check point of every arc, and the lowest functional yield is the least share of samples that switched within the largest window at any of them.

## Build folder build

Configuration ci at revision 6dd33b6, seeds 1001,1002, 50 instances a deck.

| corner | pass | undecided | miss | functional | paired samples | points | lowest functional yield | widest passing interval |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | 46 | 1 | 1 | 0 | 150 | 81 | 1.0000 | lpflow_inputiso1p_1 SLEEP->X fall_transition early [1][6]: -3.3% (-3.9% to -2.7%) |
| tt_025C_0v60 | 45 | 3 | 0 | 0 | 150 | 132 | 1.0000 | lpflow_clkbufkapwr_2 A->X fall_transition early [1][8]: +3.7% (+3.0% to +4.5%) |

## Build folder ci-instances-25

Configuration ci at revision a559a19, seeds 1001,1002, 25 instances a deck.

| corner | pass | undecided | miss | functional | paired samples | points | lowest functional yield | widest passing interval |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | 46 | 1 | 1 | 0 | 75 | 81 | 1.0000 | lpflow_inputiso1p_1 SLEEP->X fall_transition early [1][6]: -3.3% (-4.1% to -2.4%) |
| tt_025C_0v60 | 44 | 4 | 0 | 0 | 75 | 108 | 1.0000 | lpflow_inputiso1p_1 SLEEP->X fall_transition upper [5][4]: +2.6% (+0.5% to +4.9%) |
