* settle.spice - recovery from an electrode-offset step with one settle pulse
*==============================================================================
* Settle bench: release from rest, then an offset step and its settle pulse
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

* the offset steps the recording electrode's half-cell potential
Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec stepped 0
Vstep  stepped  vcm     0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

* six Clf units of the stage, read for the charge on x
Cclf   clf_ref 0       cmim_core l=25.8 w=25.8 scale=6
Rclf   clf_ref 0       1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vddl[dc]
set vddl_param = "$&supply"

*------------------------------------------------------------------------------
* Release from rest
*------------------------------------------------------------------------------
* The fixture holds settle through the operating point and releases it at 10 us.
save time v(settle) v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(out) v(xch.xbp1.x) v(xch.xbp2.x) v(xch.xsf.gate) v(xch.xbp1.g) v(xch.xbp2.g) v(xch.xoa.gin)
tran 0.1u 210u 0 0.1u

let clf1 = @cclf[capacitance]
let clf2 = @cclf[capacitance]
let clf1 = 0*time + clf1
let clf2 = 0*time + clf2
let bp1_lf = v(xch.bp1_out) - v(xch.xbp1.x)
let bp2_lf = v(xch.bp2_out) - v(xch.xbp2.x)
let sf_coupling = v(xch.xsf.gate) - v(xch.pa_out)
let bp1_coupling = v(xch.xbp1.g) - v(xch.cs_out)
let bp2_coupling = v(xch.xbp2.g) - v(xch.bp1_out)
let oa_coupling = v(xch.xoa.gin) - v(xch.bp2_out)
wrdata settle_release.dat v(settle) v(xch.bp1_out) v(xch.bp2_out) v(out) bp1_lf bp2_lf clf1 clf2 sf_coupling bp1_coupling bp2_coupling oa_coupling

*------------------------------------------------------------------------------
* Offset step under a 500 Hz probe
*------------------------------------------------------------------------------
* The step comes at 4 ms. The request is taken at the next frame, so settle
* rises one frame later and is held for the sequencer's pulse of twelve frames.
* The times are typed out, because ngspice rounds a computed time to six digits
* and a 5 ns edge at 4 ms would vanish.
alter @vsig[sin] = [ 0 200u 500 0 0 0 ]
alter @vstep[pwl] = [ 0 0 4m 0 4.001m 10m ]
alter @vset[pwl] = [ 0 $vddl_param 10u $vddl_param 10.005u 0 4.05m 0 4.050005m $vddl_param 4.65m $vddl_param 4.650005m 0 ]
save time v(settle) v(bath_rec) v(stepped) v(vcm) v(xch.bp1_out) v(xch.bp2_out) v(out)
tran 5u 16.65m 0 5u
linearize
let src = v(bath_rec) - v(stepped)
let offset = v(stepped) - v(vcm)
wrdata settle_step.dat v(settle) src offset v(xch.bp1_out) v(xch.bp2_out) v(out)
rusage time
.endc
.end
