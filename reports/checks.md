# Statistical checks

From the palsub run of configuration ci, revision 5fcd47e, seeds 1001,1002. Each class figure is decided by a parametric bootstrap of the whole comparison, fit included: it passes when its 95% interval lies within 0.05 (the mean square within 0.05^2), fails when it lies outside, and is undecided otherwise. The plain difference is the fitted n = 3 quantile less the mean Harrell-Davis estimate, in ln units, with the bias that a correct fit gives it.

## ss_n40C_1v28

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | 0.0008632 (-0.002473 to 0.004438) | pass | -1.409e-05 (-2.752e-05 to 1.223e-05) | pass |
| quantile | 0.01091 (-0.003482 to 0.02557) | pass | -6.593e-05 (-0.0003431 to 0.0005128) | pass |

A correct log-normal with the measured sigma_ln is decided by the quantile check at 50 fit samples and 1 separate lists, and by the independent seed check at 50 samples a list.

| item | sigma_ln, list 1 and 2 | ln HD less expected | plain difference | its bias |
|---|---|---|---|---|
| lpflow_clkbufkapwr_2 A->X cell_fall | 0.0588, 0.0603 | +0.0335 | -0.0172 | +0.0163 |
| lpflow_clkbufkapwr_2 A->X cell_rise | 0.0638, 0.0615 | +0.0209 | -0.0032 | +0.0177 |
| lpflow_inputiso1p_1 A->X cell_fall | 0.0897, 0.0892 | +0.0076 | +0.0173 | +0.0249 |
| lpflow_inputiso1p_1 A->X cell_rise | 0.0717, 0.0715 | -0.0067 | +0.0266 | +0.0199 |
| lpflow_inputiso1p_1 SLEEP->X cell_fall | 0.0866, 0.0865 | +0.0050 | +0.0190 | +0.0240 |
| lpflow_inputiso1p_1 SLEEP->X cell_rise | 0.0713, 0.0677 | +0.0052 | +0.0146 | +0.0198 |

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

## tt_025C_0v60

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | -0.05592 (-0.08173 to -0.02688) | undecided | 0.005569 (0.003953 to 0.01132) | fail |
| quantile | 0.3359 (0.2657 to 0.3994) | fail | 0.1636 (0.1546 to 0.1825) | fail |

A correct log-normal with the measured sigma_ln is decided by the quantile check at no count within the configured bound, and by the independent seed check at 400 samples a list.

| item | sigma_ln, list 1 and 2 | ln HD less expected | plain difference | its bias |
|---|---|---|---|---|
| lpflow_clkbufkapwr_2 A->X cell_fall | 0.1905, 0.2153 | +0.3098 | -0.2572 | +0.0526 |
| lpflow_clkbufkapwr_2 A->X cell_rise | 0.4963, 0.5345 | +0.5057 | -0.3698 | +0.1359 |
| lpflow_inputiso1p_1 A->X cell_fall | 0.2107, 0.2123 | -0.0154 | +0.0735 | +0.0582 |
| lpflow_inputiso1p_1 A->X cell_rise | 0.3350, 0.4240 | +0.6733 | -0.5812 | +0.0921 |
| lpflow_inputiso1p_1 SLEEP->X cell_fall | 0.2076, 0.2104 | -0.0023 | +0.0596 | +0.0573 |
| lpflow_inputiso1p_1 SLEEP->X cell_rise | 0.4143, 0.3924 | +0.3013 | -0.1876 | +0.1137 |
| lpflow_inputisolatch_1 D->Q cell_fall | 0.2154, 0.2167 | +0.0205 | +0.0389 | +0.0595 |
| lpflow_inputisolatch_1 D->Q cell_rise | 0.6794, 0.8676 | +0.3596 | -0.1744 | +0.1852 |
| lpflow_inputisolatch_1 SLEEP_B->Q cell_fall | 0.2545, 0.3495 | +0.6331 | -0.5630 | +0.0702 |
| lpflow_inputisolatch_1 SLEEP_B->Q cell_rise | 0.5759, 0.7163 | +0.5728 | -0.4154 | +0.1574 |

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
| lpflow_inputisolatch_1 | D->Q | cell_fall | 200 | 0.2154 | +0.136 | 1.0136 |
| lpflow_inputisolatch_1 | D->Q | cell_rise | 200 | 0.6794 | +1.831 | 1.2812 |
| lpflow_inputisolatch_1 | D->Q | fall_transition | 200 | 0.2804 | +0.446 | 1.1259 |
| lpflow_inputisolatch_1 | D->Q | rise_transition | 200 | 0.2752 | +0.241 | 1.0756 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | cell_fall | 200 | 0.2545 | +0.524 | 1.1402 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | cell_rise | 200 | 0.5759 | +1.815 | 1.3105 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | fall_transition | 200 | 0.2803 | +0.443 | 1.1262 |
| lpflow_inputisolatch_1 | SLEEP_B->Q | rise_transition | 200 | 0.2753 | +0.241 | 1.0755 |
