# Kit median at ss_n40C_1v28

signoff's reference check compares every entry of our nominal delay and slew tables at ss_n40C_1v28 with the kit's own table at the same slew and load. The error of an entry is |ours - kit| / kit, and the median over the corner must be at most 25% for plain netlists. The kit's tables come from extracted layouts, so this figure decides whether plain netlists can meet the first acceptance check.

## The run

`configs/kit-median.toml` holds all six cells at ss, -40 C and 1.28 V, with the CI settings otherwise, and `signoff/kit-median.toml` judges its nominal library. Neither is part of CI. The run was made with the code of revision 7d89bf5, and this report was written from its output by `python tools/kit_median_report.py`.

```
PYTHONPATH=. .venv/bin/python -m palsub run configs/kit-median.toml --build build-kit-median
signoff run signoff/kit-median.toml
PYTHONPATH=.:tools .venv/bin/python tools/kit_median_report.py build/signoff/kit-median build-kit-median build-kit-median-b593012/nominal
```

## Result

signoff reports a median of 23.08% over 4594 entries of the six cells, so the bound of 25% is met. Our tables are faster than the kit's in 3928 of the 4594 entries.

| cell | entries | median | delay median | slew median |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 308 | 19.0% | 16.5% | 21.4% |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 572 | 20.4% | 17.4% | 23.2% |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 1144 | 30.0% | 22.1% | 34.8% |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 792 | 27.2% | 21.3% | 32.5% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 634 | 29.0% | 28.0% | 31.6% |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 1144 | 19.7% | 19.5% | 20.4% |
| all | 4594 | 23.1% | 20.3% | 26.4% |

The cells of the CI sample give 25.5% over 1734 of these entries, over the bound. Delay means the cell_rise and cell_fall tables and slew the two transition tables. The per-cell figures are computed from signoff's `models/reference.ss_n40C_1v28.csv`, and the median of all rows agrees with signoff's figure.

## Other checks of the run

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | pass |
| arcs | pass |
| reference | pass |
| spec | n/a |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

Cells left out of the libraries of this run, as the liberty step listed them:

```
palsub_lpflow__ss_n40C_1v28__n3: sky130_fd_sc_hd__lpflow_clkbufkapwr_2 left out, arc A->X fall_transition check point [7, 1] undecided: written 0.06398 ns against fitted 0.067476 ns, -5.2% (95% interval -6.3% to -4.0%, bound 5.0%, 150 paired samples)
palsub_lpflow__ss_n40C_1v28__n3_early: sky130_fd_sc_hd__lpflow_clkbufkapwr_2 left out, arc A->X fall_transition check point [7, 1] miss: written 0.044857 ns against fitted 0.041529 ns, +8.0% (95% interval +6.4% to +9.7%, bound 5.0%, 150 paired samples)
```

## Nominal step

Each nominal deck now holds the points of one slew and the latch shares the pool, where before every point of an arc was one instance of one deck. Both ran on this machine's 8 cores.

| figure | one deck an arc, revision f842ad4 | one deck a slew, this run |
|---|---|---|
| nominal step wall time | 1,368 s | 272 s |
| deck seconds | 6,433 s in 78 decks | 2,072 s in 433 decks |
| worker use | 59% | 95% |
| longest deck | 415 s, the grid of clkinvkapwr_8 A | 35 s, constraint_ss_n40C_1v28_lpflow_inputisolatch_1_hold_1 |
| peak memory of one deck | 2,400 MB, the same deck | 231 MB, grid_ss_n40C_1v28_lpflow_isobufsrc_4_SLEEP_9 |

Every delay and slew entry at a point that both builds hold is compared with the nominal tables of the one-deck build of revision b593012 in `build-kit-median-b593012/nominal` (`tools/compare_tables.py`).

| corner | cell | entries compared | only before | only after | largest difference | at |
|---|---|---|---|---|---|---|
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 336 | 0 | 0 | +0.271% | A->X fall_transition 0.0907207 ns 0.00130378 pF |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 624 | 0 | 0 | +0.394% | A->Y fall_transition 0.263615 ns 0.00363932 pF |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 1248 | 0 | 0 | +0.420% | SLEEP_B->X fall_transition 0.177168 ns 0.00083894 pF |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 864 | 0 | 0 | -0.307% | A->X fall_transition 6.46783 ns 0.000850615 pF |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 672 | 0 | 0 | -0.127% | D->Q fall_transition 6.46783 ns 0.0005 pF |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 1248 | 0 | 0 | +0.383% | SLEEP->X fall_transition 0.177168 ns 0.00121058 pF |
