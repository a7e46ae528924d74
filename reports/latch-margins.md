# Latch constraint margins

From the palsub run of configuration ci, revision 5fcd47e, seeds 1001,1002. At the centre of each constraint table every sample's own boundary is bisected, and the written value is the largest of the counted boundary and the 99.9% points of a normal and a shifted log-normal fit, each at its upper 95% confidence bound. That value less the nominal boundary is added to every entry of the table. The written value then runs once on every sample of a separate seed list. Zero failures in N samples show only the yield in the last column at 95% confidence, so the 99.9% rests on the fits and not on counting.

| corner | search | nominal ns | counted ns | normal ns | log-normal ns | written ns | rule | samples | no boundary | separate-list yield | counting shows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | hold_fall_1_1 | -1.487 | -1.171 | -0.7975 | 0.4951 | 0.4951 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| ss_n40C_1v28 | hold_rise_1_1 | 0.8486 | 1.31 | 1.83 | 3.404 | 3.404 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| ss_n40C_1v28 | pulse_fall_1 | 5.404 | 5.404 | 5.404 | 5.404 | 5.404 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| ss_n40C_1v28 | pulse_rise_1 | 5.404 | 5.404 | 5.404 | 5.404 | 5.404 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| ss_n40C_1v28 | setup_fall_1_1 | 1.738 | 2.213 | 2.558 | 2.757 | 2.757 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| ss_n40C_1v28 | setup_rise_1_1 | -0.795 | -0.2018 | 0.3573 | 2.287 | 2.287 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| tt_025C_0v60 | hold_fall_1_1 | -677.3 | -406.4 | -166.2 | 738.2 | 738.2 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| tt_025C_0v60 | hold_rise_1_1 | 15.39 | 514.2 | 1562 | 5890 | 5890 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| tt_025C_0v60 | pulse_fall_1 | 2737 | 2737 | 2737 | 2737 | 2737 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| tt_025C_0v60 | pulse_rise_1 | 2737 | 2737 | 2737 | 2737 | 2737 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| tt_025C_0v60 | setup_fall_1_1 | 806.3 | 1133 | 1436 | 1755 | 1755 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
| tt_025C_0v60 | setup_rise_1_1 | 15.39 | 1542 | 1916 | 3715 | 3715 | lognormal | 20 | 0 | 1.000 of 20 | 86.1% |
