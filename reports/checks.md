# Statistical checks

From the palsub run of configuration ci, revision c20dc7e, seeds 1001,1002.

Both checks take their 95% interval from the measured data. The fit's error comes from resampling the fit samples with replacement and repeating equation 1, and the separate lists' error from the spread between whole lists with Student's t. Draws of the fitted log-normal give only the expected value of the Harrell-Davis estimator. A figure passes when its interval lies within 0.05 (the mean square within 0.05^2), fails when it lies outside, and is undecided otherwise.

An arc whose own interval lies wholly outside the bound in the seed check, or in the quantile check of one library, leaves its cell out of that library. The class figures are then taken over the arcs that remain, and a library whose class figure fails, or stays undecided where no count within the configured bound decides a correct log-normal, is not written. The plain difference is the fitted n = 3 quantile less the mean Harrell-Davis estimate, with the bias that a correct fit gives it.

## ss_n40C_1v28

### Per arc

Each figure is in ln units with its 95% interval and verdict against 0.05.

| item | sigma_ln, fit and lists | seed check | quantile check, n = 3 | early check, n = -3 | plain difference | its bias |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 A->X cell_fall | 0.0589, 0.0599 | -0.0010 (-0.0100 to +0.0077) pass | +0.0254 (-0.0751 to +0.1109) undecided | +0.0347 (+0.0055 to +0.0613) undecided | -0.0090 | +0.0164 |
| lpflow_clkbufkapwr_2 A->X cell_rise | 0.0639, 0.0620 | +0.0019 (-0.0129 to +0.0165) pass | +0.0236 (-0.0877 to +0.1512) undecided | +0.0303 (-0.0064 to +0.0662) undecided | -0.0058 | +0.0177 |
| lpflow_inputiso1p_1 A->X cell_fall | 0.0897, 0.0914 | -0.0017 (-0.0205 to +0.0143) pass | +0.0068 (-0.0356 to +0.0440) pass | +0.0094 (-0.0471 to +0.0747) undecided | +0.0180 | +0.0249 |
| lpflow_inputiso1p_1 A->X cell_rise | 0.0717, 0.0726 | -0.0009 (-0.0114 to +0.0093) pass | -0.0028 (-0.0524 to +0.0453) undecided | +0.0269 (-0.0288 to +0.0860) undecided | +0.0227 | +0.0199 |
| lpflow_inputiso1p_1 SLEEP->X cell_fall | 0.0866, 0.0887 | -0.0021 (-0.0198 to +0.0130) pass | +0.0037 (-0.0461 to +0.0517) undecided | +0.0107 (-0.0392 to +0.0680) undecided | +0.0203 | +0.0240 |
| lpflow_inputiso1p_1 SLEEP->X cell_rise | 0.0713, 0.0689 | +0.0024 (-0.0084 to +0.0136) pass | +0.0158 (-0.0539 to +0.0899) undecided | +0.0048 (-0.1680 to +0.1889) undecided | +0.0039 | +0.0198 |

### Library n3

No arc lies wholly outside the bound.

Class figures over the 6 remaining items:

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | -0.0002285 (-0.01064 to 0.009222) | pass | -1.682e-05 (-6.84e-05 to 1.13e-05) | pass |
| quantile | 0.01209 (-0.01714 to 0.03952) | pass | -0.000117 (-0.001126 to 0.0005325) | pass |

For a correct log-normal with these sigma_ln, the quantile check: a correct log-normal is decided at 200 fit samples and 3 lists; the seed check: a correct log-normal is decided at 200 fit samples and 3 lists. The library is written.

### Library n3_early

No arc lies wholly outside the bound.

Class figures over the 6 remaining items:

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | -0.0002285 (-0.009501 to 0.007781) | pass | -1.678e-05 (-6.838e-05 to 1.206e-05) | pass |
| quantile | 0.01946 (-0.0323 to 0.07791) | undecided | -3.221e-05 (-0.001815 to 0.001194) | pass |

For a correct log-normal with these sigma_ln, the quantile check: a correct log-normal is decided at 200 fit samples and 4 lists; the seed check: a correct log-normal is decided at 200 fit samples and 3 lists. The library is written.

### Tail scores at the centre, n = 3

| cell | arc | table | samples | sigma_ln | skewness of ln | tail over fitted quantile |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | A->X | cell_fall | 200 | 0.0589 | +0.178 | 1.0089 |
| lpflow_clkbufkapwr_2 | A->X | cell_rise | 200 | 0.0639 | +0.175 | 1.0100 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | 200 | 0.1025 | +0.603 | 1.0827 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | 200 | 0.0687 | -0.032 | 0.9885 |
| lpflow_inputiso1p_1 | A->X | cell_fall | 200 | 0.0897 | +0.152 | 0.9653 |
| lpflow_inputiso1p_1 | A->X | cell_rise | 200 | 0.0717 | +0.312 | 1.0424 |
| lpflow_inputiso1p_1 | A->X | fall_transition | 200 | 0.0811 | +0.169 | 0.9725 |
| lpflow_inputiso1p_1 | A->X | rise_transition | 200 | 0.1008 | +0.276 | 1.0469 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_fall | 200 | 0.0866 | +0.129 | 0.9660 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_rise | 200 | 0.0713 | +0.268 | 1.0061 |
| lpflow_inputiso1p_1 | SLEEP->X | fall_transition | 200 | 0.0811 | +0.169 | 0.9725 |
| lpflow_inputiso1p_1 | SLEEP->X | rise_transition | 200 | 0.1007 | +0.265 | 1.0450 |

## tt_025C_0v60

### Per arc

Each figure is in ln units with its 95% interval and verdict against 0.05.

| item | sigma_ln, fit and lists | seed check | quantile check, n = 3 | early check, n = -3 | plain difference | its bias |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 A->X cell_fall | 0.2110, 0.2126 | -0.0016 (-0.0299 to +0.0311) pass | -0.0155 (-0.0979 to +0.0686) undecided | +0.0496 (-0.0687 to +0.1640) undecided | +0.0738 | +0.0583 |
| lpflow_inputiso1p_1 A->X cell_rise | 0.3350, 0.4240 | -0.0890 (-0.2763 to +0.0996) undecided | +0.6733 (-0.1428 to +1.3787) undecided | +0.4352 (+0.0707 to +0.7143) fail | -0.5812 | +0.0922 |
| lpflow_inputiso1p_1 SLEEP->X cell_fall | 0.2077, 0.2105 | -0.0028 (-0.0287 to +0.0267) pass | -0.0024 (-0.0865 to +0.0881) undecided | +0.0431 (-0.0692 to +0.1459) undecided | +0.0597 | +0.0574 |
| lpflow_inputiso1p_1 SLEEP->X cell_rise | 0.4143, 0.3924 | +0.0219 (-0.1668 to +0.2220) undecided | +0.3013 (-0.2699 to +0.8920) undecided | +0.6197 (+0.0518 to +1.1749) fail | -0.1876 | +0.1137 |

### Library n3

No arc lies wholly outside the bound.

Class figures over the 4 remaining items:

| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |
|---|---|---|---|---|
| independent seed | -0.01786 (-0.08163 to 0.04488) | undecided | -0.002009 (-0.01414 to 0.004277) | undecided |
| quantile | 0.2392 (0.06453 to 0.4328) | fail | 0.09927 (-0.1004 to 0.2388) | undecided |

For a correct log-normal with these sigma_ln, the quantile check: a correct log-normal is decided at 800 fit samples and 8 lists; the seed check: a correct log-normal is decided at 200 fit samples and 3 lists. The library is not written, because the quantile check's class mean over the remaining arcs fails (0.2392, 95% interval 0.06453 to 0.4328).

### Library n3_early

| cell left out | arcs outside the bound |
|---|---|
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | early quantile check lpflow_inputiso1p_1 A->X cell_rise +0.4352, 95% interval +0.0707 to +0.7143; early quantile check lpflow_inputiso1p_1 SLEEP->X cell_rise +0.6197, 95% interval +0.0518 to +1.1749 |

No item remains, so the library is not written.

### Tail scores at the centre, n = 3

| cell | arc | table | samples | sigma_ln | skewness of ln | tail over fitted quantile |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | cell_fall | 200 | 0.2110 | +0.168 | 0.9498 |
| lpflow_inputiso1p_1 | A->X | cell_rise | 200 | 0.3350 | +1.517 | 1.2004 |
| lpflow_inputiso1p_1 | A->X | fall_transition | 200 | 0.3389 | +0.479 | 1.1279 |
| lpflow_inputiso1p_1 | A->X | rise_transition | 200 | 0.2530 | +0.181 | 1.0767 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_fall | 200 | 0.2077 | +0.163 | 0.9663 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_rise | 200 | 0.4143 | +2.107 | 1.2586 |
| lpflow_inputiso1p_1 | SLEEP->X | fall_transition | 200 | 0.3391 | +0.476 | 1.1275 |
| lpflow_inputiso1p_1 | SLEEP->X | rise_transition | 200 | 0.2599 | +0.186 | 1.0727 |
