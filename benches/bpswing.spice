* bpswing.spice - band-pass stage at 1 Vpp output
*==============================================================================
* Swing bench: THD of one stage at 0.5 V peak output, 1 kHz
*==============================================================================
.param amp=0.63
.param iband=1u
.include $ROOT/benches/bpstage.spice
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xbp.vgl) v(xbp.vgh)
tran 2u 12m 0 2u
linearize
wrdata bpswing.dat v(out)
let low = minimum(v(xbp.vgl))
echo "least_gate_v = $&low"
.endc
.end
