# Benchmarks

## Monte Carlo sample deck

Run by `palsub bench montecarlo` from configuration ci at revision 931c3bf on a machine with 8 cores. sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_0v60, grid point [3, 7], one transient per arc and 50 samples each way, seeds from 7001.

| layout | decks | core seconds | samples per core-second | peak MB a deck |
|---|---|---|---|---|
| 50 instances in one deck | 1 | 8.6 | 5.786 | 251 |
| one instance a deck | 50 | 139.6 | 0.358 | 80 |

The K-instance deck gives 16.2 times the samples per core-second of one deck per sample, mostly because each ngspice process loads the model file once.
