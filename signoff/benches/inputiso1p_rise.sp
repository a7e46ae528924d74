* inputiso1p_1 A to X rising delay at the table centre of tt_025C_0v60 in the CI build
* The slew index point 108.63 ns is a ramp of 181.05 ns by the kit's driver waveform, and the load is
* 0.00693327 pF, both from build/nominal/tt_025C_0v60 of the CI build at revision 6dd33b6.
.param ramp = 181.05n
.param start = 20n
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 0
va a 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_inputiso1p_1
cload x 0 6.93327f

.tran 2n 6u
.meas tran delay trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1
.end
