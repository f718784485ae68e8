* offset.spice - gain under a differential electrode offset
*==============================================================================
* Offset bench: gain at voff against gain at zero, each from its own op
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear
.param voff=0
.param vtest={voff}

Xel    bath_rec vcm inp inn electrode_pair voff={vtest}
Vsig   bath_rec vcm sin(0 200u 500 0 0 0)

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bath_rec) v(vcm) v(out)

* with the offset
tran 5u 20m 0 10u
linearize
let src = v(bath_rec) - v(vcm)
wrdata offset_on.dat src v(out)
destroy all

* without it, from a fresh operating point
alterparam vtest = 0
rusage time
reset
tran 5u 20m 0 10u
linearize
let src = v(bath_rec) - v(vcm)
wrdata offset_off.dat src v(out)
rusage time
.endc
.end
