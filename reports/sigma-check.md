# Second simulation of sigma

From the palsub run of configuration ci, revision 2f4186c, seeds 1001,1002. sigma/mean of sky130_fd_sc_hd__lpflow_inputiso1p_1 A to X cell_rise at the table centre of tt_025C_0v60 is 0.3446 from 200 samples. Each other figure must lie within a factor of 1.5 of it.

| figure | sigma/mean | ours over it | within |
|---|---|---|---|
| signoff's mismatch run | 0.2836 | 1.215 | yes |
| hand estimate | 0.2762 | 1.248 | yes |

The hand estimate takes n = 1.4 and kT/q = 25.69 mV, equal shares of the delay for the two stages, and sigma_vth as the kit's matching coefficient over sqrt(W L). The kit's own delvto expression scales the draw of nfet_01v8 by its corner geometry factor, and with it the estimate would be 0.9398. That figure is printed only.
