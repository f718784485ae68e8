* mismatch.spice - one mismatch sample: midband gain and lower cut-off
*==============================================================================
* Mismatch bench: 500 Hz gain by transient, lower cut-off by AC sweep
*==============================================================================
.include $ROOT/benches/fixture.spice

* Sparse, not KLU: two of thirty samples found no operating point with KLU.
.include $ROOT/benches/opstart.spice

* Ten gmin steps of 300 iterations each find the operating point in about 30 s;
* the solver's default stepping took up to three minutes, or failed on some samples.
.options gminsteps=10 itl1=300
.options method=gear

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm dc 0 ac 1 sin(0 200u 500 0 0 0)

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no settle pulse: its 5 ns release stalled the timestep of one sample
alter @vset[pwl] = [ 0 0 1 0 ]
save v(bath_rec) v(vcm) v(inp) v(inn) v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)
tran 5u 20m 0 10u
linearize
let src = v(bath_rec) - v(vcm)
let vin = v(inp) - v(inn)
wrdata mismatch_tran.dat src vin v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)
destroy all

* the coupling poles sit at millihertz, far below the cut-off read here
ac dec 40 0.01 5k
let response = v(out)
wrdata mismatch_ac.dat response
.endc
.end
