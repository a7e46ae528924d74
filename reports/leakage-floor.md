# Leakage floor of the plain netlists

The kit's plain netlists give no diffusion area or perimeter, so the device models fall back to a fixed junction saturation current. Each state was simulated a second time on the kit's layout extracted by Magic, which gives every diffusion its geometry. The floor share is the part of the plain netlist's current that the geometry removes. The libraries carry the plain figure, because signoff simulates the plain netlist.

palsub run of configuration ci, revision 6b120d9, seeds 1001,1002.

8 of 12 states are more than 50% floor over their power pins and are marked below. Their Monte Carlo spread is that of the models' fallback, not of the cell.

## sky130_fd_sc_hd__lpflow_clkbufkapwr_2 at ss_n40C_1v28

| state | pin | plain (A) | with geometry (A) | floor share | state share | marked |
|---|---|---|---|---|---|---|
| !A | VPWR | 0 | 0 | n/a | 0.597 | yes |
| !A | VPB | 4.029e-14 | 2.027e-14 | 0.497 | 0.597 | yes |
| !A | KAPWR | 1e-14 | 1.735e-18 | 1 | 0.597 | yes |
| A | VPWR | 0 | 0 | n/a | 0.747 | yes |
| A | VPB | 2.017e-14 | 1.017e-14 | 0.496 | 0.747 | yes |
| A | KAPWR | 2e-14 | -4.337e-18 | 1 | 0.747 | yes |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_n40C_1v28

| state | pin | plain (A) | with geometry (A) | floor share | state share | marked |
|---|---|---|---|---|---|---|
| !A&!SLEEP | VPWR | 2e-14 | 4.337e-18 | 1 | 0.746 | yes |
| !A&!SLEEP | VPB | 2.017e-14 | 1.02e-14 | 0.495 | 0.746 | yes |
| !A&SLEEP | VPWR | 1.004e-14 | 4.77e-17 | 0.995 | 0.996 | yes |
| !A&SLEEP | VPB | 3.009e-14 | 1.041e-16 | 0.997 | 0.996 | yes |
| A&!SLEEP | VPWR | 1.003e-14 | 4.857e-17 | 0.995 | 0.451 | no |
| A&!SLEEP | VPB | 3.436e-14 | 2.431e-14 | 0.293 | 0.451 | no |
| A&SLEEP | VPWR | 1.004e-14 | 4.77e-17 | 0.995 | 0.451 | no |
| A&SLEEP | VPB | 3.431e-14 | 2.431e-14 | 0.291 | 0.451 | no |

## sky130_fd_sc_hd__lpflow_clkbufkapwr_2 at tt_025C_0v60

| state | pin | plain (A) | with geometry (A) | floor share | state share | marked |
|---|---|---|---|---|---|---|
| !A | VPWR | 0 | 0 | n/a | 0.733 | yes |
| !A | VPB | 2.003e-14 | 2.55e-16 | 0.987 | 0.733 | yes |
| !A | KAPWR | 1.998e-14 | 1.045e-14 | 0.477 | 0.733 | yes |
| A | VPWR | 0 | 0 | n/a | 0.63 | yes |
| A | VPB | 1.005e-14 | 6.679e-16 | 0.934 | 0.63 | yes |
| A | KAPWR | 3.603e-14 | 1.637e-14 | 0.546 | 0.63 | yes |

## sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_0v60

| state | pin | plain (A) | with geometry (A) | floor share | state share | marked |
|---|---|---|---|---|---|---|
| !A&!SLEEP | VPWR | 3.603e-14 | 1.637e-14 | 0.546 | 0.628 | yes |
| !A&!SLEEP | VPB | 1.004e-14 | 7.477e-16 | 0.925 | 0.628 | yes |
| !A&SLEEP | VPWR | 3.964e-14 | 3.033e-14 | 0.235 | 0.556 | yes |
| !A&SLEEP | VPB | 3.003e-14 | 6.141e-16 | 0.98 | 0.556 | yes |
| A&!SLEEP | VPWR | 3.981e-14 | 3.043e-14 | 0.235 | 0.38 | no |
| A&!SLEEP | VPB | 1.002e-14 | 4.354e-16 | 0.957 | 0.38 | no |
| A&SLEEP | VPWR | 3.884e-14 | 2.977e-14 | 0.233 | 0.391 | no |
| A&SLEEP | VPB | 1.093e-14 | 5.308e-16 | 0.951 | 0.391 | no |
