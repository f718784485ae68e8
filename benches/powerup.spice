* powerup.spice - coupling nodes 20 ms after power-up
*==============================================================================
* Power-up bench: no operating point, supplies from 0 V, electrode offset
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.options method=gear
.param vtest=0.01

Xel    bath_rec vcm inp inn electrode_pair voff={vtest}
Vsig   bath_rec vcm 0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1

let supply = @vdd[dc]
set vdd_param = "$&supply"
let supply = @vddl[dc]
set vddl_param = "$&supply"

* settle and the input short follow vddl up, as the sequencer drives them
* after a reset at the ramp's end
let release = 10u + 50u
let released = release + 5n
let opened = release - 17*50u/65
let openedd = opened + 5n
save time v(xch.xsf.gate) v(xch.xsf.vb) v(xch.xbp1.g) v(xch.xbp1.vb) v(xch.xbp2.g) v(xch.xbp2.vb) v(xch.xoa.gin)

* each electrode offset from a cold start
alter @vdd[pwl] = [ 0 0 10u $vdd_param ]
alter @vddl[pwl] = [ 0 0 10u $vddl_param ]
alter @vset[pwl] = [ 0 0 10u $vddl_param $&release $vddl_param $&released 0 ]
alter @vinsh[pwl] = [ 0 0 10u $vddl_param $&opened $vddl_param $&openedd 0 ]
tran 1u 20m 0 20u uic
let error = 1e3*(v(xch.xsf.gate) - v(xch.xsf.vb))
let last = error[length(error) - 1]
echo "sf_pos_mv = $&last"
let error = 1e3*(v(xch.xbp1.g) - v(xch.xbp1.vb))
let last = error[length(error) - 1]
echo "bp1_pos_mv = $&last"
let error = 1e3*(v(xch.xbp2.g) - v(xch.xbp2.vb))
let last = error[length(error) - 1]
echo "bp2_pos_mv = $&last"
let error = 1e3*(v(xch.xoa.gin))
let last = error[length(error) - 1]
echo "oa_pos_mv = $&last"

alterparam vtest = -0.01
rusage time
reset
alter @vdd[pwl] = [ 0 0 10u $vdd_param ]
alter @vddl[pwl] = [ 0 0 10u $vddl_param ]
alter @vset[pwl] = [ 0 0 10u $vddl_param $&release $vddl_param $&released 0 ]
alter @vinsh[pwl] = [ 0 0 10u $vddl_param $&opened $vddl_param $&openedd 0 ]
tran 1u 20m 0 20u uic
let error = 1e3*(v(xch.xsf.gate) - v(xch.xsf.vb))
let last = error[length(error) - 1]
echo "sf_neg_mv = $&last"
let error = 1e3*(v(xch.xbp1.g) - v(xch.xbp1.vb))
let last = error[length(error) - 1]
echo "bp1_neg_mv = $&last"
let error = 1e3*(v(xch.xbp2.g) - v(xch.xbp2.vb))
let last = error[length(error) - 1]
echo "bp2_neg_mv = $&last"
let error = 1e3*(v(xch.xoa.gin))
let last = error[length(error) - 1]
echo "oa_neg_mv = $&last"
rusage time
.endc
.end
