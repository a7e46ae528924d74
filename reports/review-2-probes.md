# Probes of the second plan review

Written by `python tools/review_probes.py` on the build of `configs/ci.toml`, revision 6b120d9. Each figure below comes from that build or from one sample deck of 25 instances (seed 1001) run by this script.

## Case 5: n = 3 output slews against the slew index

At tt_025C_0v60 the largest n = 3 output slew of each table is the largest nominal slew times the fitted ratio, and OpenSTA extrapolates wherever it passes the last slew index.

| cell | related pin | table | largest n = 3 slew (ns) | last slew index (ns) | over |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | rise_transition | 4678.5 | 3277.8 | 1.43 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | fall_transition | 3157.5 | 3277.8 | 0.96 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | rise_transition | 6139.7 | 3277.8 | 1.87 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | fall_transition | 724.4 | 3277.8 | 0.22 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | rise_transition | 6177.9 | 3277.8 | 1.88 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | fall_transition | 714.0 | 3277.8 | 0.22 |

The n = 3 library therefore lowers each output's max_capacitance to the load where its own slews reach the last slew index.

| cell | max_capacitance n = 3 (pF) | max_capacitance nominal (pF) |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 0.10968 | 0.15718 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0.05065 | 0.09614 |

## Case 1: the quantile ratio away from the centre

The n = 3 ratio of lpflow_inputiso1p_1 at tt_025C_0v60 at the centre point and at the largest slew with the smallest load, an off-diagonal corner that the plan's three points never reach. The written n = 3 library scales that corner by the centre ratio.

| point | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| centre [3, 7] | 108.6 | 0.00693 | 2.43 | 1.83 | 1.76 | 2.17 |
| largest slew, smallest load [11, 0] | 3277.8 | 0.00050 | 2.26 | 1.28 | 1.09 | 1.24 |

Both rows are arc A to X.
