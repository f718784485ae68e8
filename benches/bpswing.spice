* bpswing.spice - band-pass stage at 1 Vpp output
*==============================================================================
* Swing bench: THD of one stage at 0.5 V peak output, 1 kHz
*==============================================================================
.param amp=0.52
.param iband=1u
.include $ROOT/benches/bpstage.spice
.options klu
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(xbp.vin) v(xbp.vgl) v(xbp.vgh) v(xbp.nd) v(xbp.tail)
tran 2u 12m 0 2u

* least drain-source voltage of each critical device over the last ten periods
let vds_pair_x = v(out) - v(xbp.tail)
let vds_pair_y = v(xbp.nd) - v(xbp.tail)
let vsd_load = v(vdd) - v(out)
let vsd_source = v(vdd) - v(xbp.vin)
meas tran least_gate_v min v(xbp.vgl) from=2m to=12m
meas tran least_gate_hf_v min v(xbp.vgh) from=2m to=12m
meas tran least_tail_v min v(xbp.tail) from=2m to=12m
meas tran least_pair_x_v min vds_pair_x from=2m to=12m
meas tran least_pair_y_v min vds_pair_y from=2m to=12m
meas tran least_load_v min vsd_load from=2m to=12m
meas tran least_source_v min vsd_source from=2m to=12m

linearize v(out)
wrdata bpswing.dat v(out)
rusage time
.endc
.end
