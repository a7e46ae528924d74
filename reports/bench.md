# Benchmarks

## Monte Carlo sample deck

Run by `palsub bench montecarlo` from configuration ci at revision 931c3bf on a machine with 8 cores. sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_0v60, grid point [3, 7], one transient per arc and 50 samples each way, seeds from 7001.

| layout | decks | core seconds | samples per core-second | peak MB a deck |
|---|---|---|---|---|
| 50 instances in one deck | 1 | 8.6 | 5.786 | 251 |
| one instance a deck | 50 | 139.6 | 0.358 | 80 |

The K-instance deck gives 16.2 times the samples per core-second of one deck per sample, mostly because each ngspice process loads the model file once.

## Nominal grid

Run by `palsub bench nominal` from configuration ci at revision 5fcd47e on a machine with 8 cores. The whole grid of D->Q of sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_025C_0v60, 12 slews by 12 loads, once in our decks of one slew each and once with one ngspice run per point, as characterisers such as CharLib and lctime run it. Both kinds shared one pool.

| layout | decks | core seconds | points per core-second | peak MB a deck |
|---|---|---|---|---|
| one deck per slew | 12 | 59.6 | 2.415 | 174 |
| one run per point | 144 | 281.2 | 0.512 | 83 |

Our decks take 0.212 of the core seconds of one run per point, a ratio of 4.7. The two layouts agree on every delay and slew within 0.17%.
