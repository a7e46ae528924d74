# Statistical checks

From the palsub run of configuration ci, revision 77ec9a7, seeds 1001,1002. Each class figure is decided by a parametric bootstrap of the whole comparison, fit included: it passes when its 95% interval lies within 0.05 (the mean square within 0.05^2), fails when it lies outside, and is undecided otherwise. The plain difference is the fitted n = 3 quantile less the mean Harrell-Davis estimate, in ln units, with the bias that a correct fit gives it.

## ss_n40C_1v28

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | 0.001188 (-0.001794 to 0.004012) | pass | -1.538e-05 (-2.802e-05 to 5.173e-06) | pass |
| quantile | 0.005868 (-0.006467 to 0.01812) | pass | -0.0001904 (-0.0004481 to 0.0002026) | pass |

A correct log-normal with the measured sigma_ln is decided by the quantile check at 50 fit samples and 1 separate lists, and by the independent seed check at 50 samples a list.

| item | sigma_ln, list 1 and 2 | ln HD less expected | plain difference | its bias |
|---|---|---|---|---|
| lpflow_clkbufkapwr_2 A->X cell_fall | 0.0588, 0.0603 | +0.0335 | -0.0172 | +0.0163 |
| lpflow_clkbufkapwr_2 A->X cell_rise | 0.0638, 0.0615 | +0.0209 | -0.0032 | +0.0177 |
| lpflow_inputiso1p_1 A->X cell_fall | 0.0897, 0.0892 | +0.0076 | +0.0173 | +0.0249 |
| lpflow_inputiso1p_1 A->X cell_rise | 0.0717, 0.0715 | -0.0067 | +0.0266 | +0.0199 |
| lpflow_inputiso1p_1 SLEEP->X cell_fall | 0.0866, 0.0865 | +0.0050 | +0.0190 | +0.0240 |
| lpflow_inputiso1p_1 SLEEP->X cell_rise | 0.0713, 0.0677 | +0.0052 | +0.0146 | +0.0198 |
| lpflow_inputisolatch_1 D->Q cell_fall | 0.0968, 0.0959 | +0.0044 | +0.0224 | +0.0268 |
| lpflow_inputisolatch_1 D->Q cell_rise | 0.0699, 0.0687 | -0.0062 | +0.0256 | +0.0194 |
| lpflow_inputisolatch_1 SLEEP_B->Q cell_fall | 0.0979, 0.0970 | +0.0031 | +0.0240 | +0.0271 |
| lpflow_inputisolatch_1 SLEEP_B->Q cell_rise | 0.0566, 0.0529 | -0.0081 | +0.0238 | +0.0157 |

Tail scores at the centre, n = 3:

| cell | arc | table | samples | sigma_ln | skewness of ln | tail over fitted quantile |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | A->X | cell_fall | 200 | 0.0588 | +0.181 | 1.0091 |
| lpflow_clkbufkapwr_2 | A->X | cell_rise | 200 | 0.0638 | +0.176 | 1.0100 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | 200 | 0.1029 | +0.595 | 1.0824 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | 200 | 0.0687 | -0.032 | 0.9885 |
| lpflow_inputiso1p_1 | A->X | cell_fall | 200 | 0.0897 | +0.153 | 0.9654 |
| lpflow_inputiso1p_1 | A->X | cell_rise | 200 | 0.0717 | +0.313 | 1.0424 |
| lpflow_inputiso1p_1 | A->X | fall_transition | 200 | 0.0814 | +0.165 | 0.9721 |
| lpflow_inputiso1p_1 | A->X | rise_transition | 200 | 0.1008 | +0.275 | 1.0468 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_fall | 200 | 0.0866 | +0.129 | 0.9661 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_rise | 200 | 0.0713 | +0.268 | 1.0061 |
| lpflow_inputiso1p_1 | SLEEP->X | fall_transition | 200 | 0.0814 | +0.165 | 0.9721 |
| lpflow_inputiso1p_1 | SLEEP->X | rise_transition | 200 | 0.1007 | +0.265 | 1.0450 |
| lpflow_inputisolatch_1 | D->Q | cell_fall | 200 | 0.0968 | +0.110 | 1.0113 |
| lpflow_inputisolatch_1 | D->Q | cell_rise | 200 | 0.0699 | +0.066 | 1.0250 |
| lpflow_inputisolatch_1 | D->Q | fall_transition | 200 | 0.0997 | +0.074 | 0.9695 |
| lpflow_inputisolatch_1 | D->Q | rise_transition | 200 | 0.0963 | +0.114 | 1.0102 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | cell_fall | 200 | 0.0979 | +0.103 | 1.0092 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | cell_rise | 200 | 0.0566 | +0.089 | 0.9896 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | fall_transition | 200 | 0.0997 | +0.075 | 0.9697 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | rise_transition | 200 | 0.0963 | +0.113 | 1.0101 |

## tt_025C_0v60

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | -0.0224 (-0.04172 to -0.0008985) | pass | 0.001121 (0.0005709 to 0.002456) | pass |
| quantile | 0.2954 (0.2265 to 0.361) | fail | 0.1416 (0.135 to 0.157) | fail |

A correct log-normal with the measured sigma_ln is decided by the quantile check at 1600 fit samples and 32 separate lists, and by the independent seed check at 200 samples a list.

| item | sigma_ln, list 1 and 2 | ln HD less expected | plain difference | its bias |
|---|---|---|---|---|
| lpflow_clkbufkapwr_2 A->X cell_fall | 0.1905, 0.2153 | +0.3098 | -0.2572 | +0.0526 |
| lpflow_clkbufkapwr_2 A->X cell_rise | 0.4963, 0.5345 | +0.5057 | -0.3698 | +0.1359 |
| lpflow_inputiso1p_1 A->X cell_fall | 0.2107, 0.2123 | -0.0154 | +0.0735 | +0.0582 |
| lpflow_inputiso1p_1 A->X cell_rise | 0.3350, 0.4240 | +0.6733 | -0.5812 | +0.0921 |
| lpflow_inputiso1p_1 SLEEP->X cell_fall | 0.2076, 0.2104 | -0.0023 | +0.0596 | +0.0573 |
| lpflow_inputiso1p_1 SLEEP->X cell_rise | 0.4143, 0.3924 | +0.3013 | -0.1876 | +0.1137 |

Tail scores at the centre, n = 3:

| cell | arc | table | samples | sigma_ln | skewness of ln | tail over fitted quantile |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | A->X | cell_fall | 200 | 0.1905 | +0.539 | 1.0796 |
| lpflow_clkbufkapwr_2 | A->X | cell_rise | 200 | 0.4963 | +2.030 | 1.5616 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | 200 | 0.6154 | +1.464 | 1.2495 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | 200 | 0.1977 | +0.373 | 1.0796 |
| lpflow_inputiso1p_1 | A->X | cell_fall | 200 | 0.2107 | +0.168 | 0.9499 |
| lpflow_inputiso1p_1 | A->X | cell_rise | 200 | 0.3350 | +1.517 | 1.2003 |
| lpflow_inputiso1p_1 | A->X | fall_transition | 200 | 0.3396 | +0.467 | 1.1265 |
| lpflow_inputiso1p_1 | A->X | rise_transition | 200 | 0.2530 | +0.181 | 1.0767 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_fall | 200 | 0.2076 | +0.163 | 0.9664 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_rise | 200 | 0.4143 | +2.107 | 1.2585 |
| lpflow_inputiso1p_1 | SLEEP->X | fall_transition | 200 | 0.3397 | +0.467 | 1.1264 |
| lpflow_inputiso1p_1 | SLEEP->X | rise_transition | 200 | 0.2599 | +0.186 | 1.0727 |
