* gain.spice - midband gain and band edges through the electrode
*==============================================================================
* Gain bench: three tones, fitted over whole periods after 0.3 s
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec sig3 sin(0 200u 500 0 0 0)
Vsig30 sig3 sig2 sin(0 200u 30 0 0 0)
Vsig2k sig2 vcm  sin(0 200u 2k 0 0 0)

* column select held on
Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bath_rec) v(vcm) v(inp) v(inn) v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)
tran 5u 0.4 0 10u
linearize
let src = v(bath_rec) - v(vcm)
let vin = v(inp) - v(inn)
wrdata gain.dat src vin v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)
rusage time
.endc
.end
