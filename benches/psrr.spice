* psrr.spice - supply rejection with ripple on vdd
*==============================================================================
* PSRR bench: ripple tones on vdd beside signal tones through the electrode
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec sig2 sin(0 200u 110 0 0 0)
Vsig1k sig2 vcm  sin(0 200u 1.1k 0 0 0)

* The ripple is a current into the channel's supply node behind the fixture's
* 1 ohm, so vdd carries 10 mV at each tone while vddb and the bias currents
* stay clean. The bench reads the ripple back from v(vdd).
Irip   0       vdd     sin(0 10m 100 0 0 0)
Irip1k 0       vdd     sin(0 10m 1k 0 0 0)

* column select held on
Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bath_rec) v(vcm) v(vdd) v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)
tran 5u 0.2 0 10u
linearize
let src = v(bath_rec) - v(vcm)
wrdata psrr.dat src v(vdd) v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)
rusage time
.endc
.end
