# Kit median at ss_n40C_1v28

signoff's reference check compares every entry of our nominal delay and slew tables at ss_n40C_1v28 with the kit's own table at the same slew and load. The error of an entry is |ours - kit| / kit, and the median over the corner must be at most 25% for plain netlists. The kit's tables come from extracted layouts, so this figure decides whether plain netlists can meet the first acceptance check.

## The run

`configs/kit-median.toml` holds all six cells at ss, -40 C and 1.28 V, with the CI settings otherwise, and `signoff/kit-median.toml` judges its nominal library. Neither is part of CI. The run was made with the code of revision b593012, and this report was written from its output by `python tools/kit_median_report.py`.

```
PYTHONPATH=. .venv/bin/python -m palsub run configs/kit-median.toml --build build-kit-median
signoff run signoff/kit-median.toml
```

## Result

signoff reports a median of 23.06% over 4576 entries of the six cells, so the bound of 25% is met. Our tables are faster than the kit's in 3924 of the 4576 entries.

| cell | entries | median | delay median | slew median |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 308 | 19.0% | 16.5% | 21.4% |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 572 | 20.4% | 17.4% | 23.2% |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 1144 | 30.0% | 22.1% | 34.9% |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 792 | 27.2% | 21.3% | 32.5% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 616 | 28.9% | 28.0% | 30.4% |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 1144 | 19.7% | 19.4% | 20.3% |
| all | 4576 | 23.1% | 20.2% | 26.3% |

The two cells of the CI sample give 23.2% over 1100 of these entries, so the CI corner is kept by that rule too. Delay means the cell_rise and cell_fall tables and slew the two transition tables. The per-cell figures are computed from signoff's `models/reference.ss_n40C_1v28.csv`, and the median of all rows agrees with signoff's figure.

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

The latch carries its delay arcs only. Its setup, hold and pulse width come with build step 3, and signoff notes them as left out. The yield-level libraries of this run leave the latch out because it has no Monte Carlo deck yet:

```
palsub_lpflow__ss_n40C_1v28__n3: sky130_fd_sc_hd__lpflow_inputisolatch_1 left out, no fit at ss_n40C_1v28
palsub_lpflow__ss_n40C_1v28__n3_early: sky130_fd_sc_hd__lpflow_inputisolatch_1 left out, no fit at ss_n40C_1v28
```
