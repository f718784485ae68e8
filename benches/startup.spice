* startup.spice - start-up after a 10 us supply ramp
*==============================================================================
* Start-up bench: ramp from 0 V, judged against the operating point
*==============================================================================
.include $ROOT/benches/fixture.spice
.options method=gear

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm 0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference state at full supply
op
let idd = -i(vdd)
set idd_op = "$&idd"
let cm = v(xch.xpa.mid)
set pa_cm_op = "$&cm"
let cm = v(xch.xpa.cmsink)
set pa_drive_op = "$&cm"
let cm = v(xch.xoa.mid)
set oa_cm_op = "$&cm"
let cm = v(xch.xoa.sinkg)
set oa_drive_op = "$&cm"

* The coupling and Clf capacitors keep their operating-point charge, because
* they settle on the pseudo-resistors in seconds and the powerup bench shows that.
let q = v(xch.xsf.xcc.1) - v(xch.xsf.gate)
alter @c.xch.xsf.xcc.c1[ic] = q
let q = v(xch.xbp1.xcc1.1) - v(xch.xbp1.g)
alter @c.xch.xbp1.xcc1.c1[ic] = q
let q = v(xch.xbp1.xcc2.1) - v(xch.xbp1.g)
alter @c.xch.xbp1.xcc2.c1[ic] = q
let q = v(xch.xbp2.xcc1.1) - v(xch.xbp2.g)
alter @c.xch.xbp2.xcc1.c1[ic] = q
let q = v(xch.xbp2.xcc2.1) - v(xch.xbp2.g)
alter @c.xch.xbp2.xcc2.c1[ic] = q
let q = v(xch.xoa.xcc.1) - v(xch.bp2_out)
alter @c.xch.xoa.xcc.c1[ic] = q
let q = v(xch.xbp1.xcl1.1) - v(xch.xbp1.x)
alter @c.xch.xbp1.xcl1.c1[ic] = q
let q = v(xch.xbp1.xcl2.1) - v(xch.xbp1.x)
alter @c.xch.xbp1.xcl2.c1[ic] = q
let q = v(xch.xbp1.xcl3.1) - v(xch.xbp1.x)
alter @c.xch.xbp1.xcl3.c1[ic] = q
let q = v(xch.xbp2.xcl1.1) - v(xch.xbp2.x)
alter @c.xch.xbp2.xcl1.c1[ic] = q
let q = v(xch.xbp2.xcl2.1) - v(xch.xbp2.x)
alter @c.xch.xbp2.xcl2.c1[ic] = q
let q = v(xch.xbp2.xcl3.1) - v(xch.xbp2.x)
alter @c.xch.xbp2.xcl3.c1[ic] = q

* supplies ramp from 0 V, the bench currents are on from the start
let supply = @vdd[dc]
set vdd_param = "$&supply"
let supply = @vddl[dc]
set vddl_param = "$&supply"
alter @vdd[pwl] = [ 0 0 10u $vdd_param ]
alter @vddl[pwl] = [ 0 0 10u $vddl_param ]
save time i(vdd) v(xch.xpa.mid) v(xch.xpa.cmsink) v(xch.xoa.mid) v(xch.xoa.sinkg)
tran 0.1u 1m 0 0.2u uic

let idd = -i(vdd)
let idd_ref = 0*time + $idd_op
let pa_cm = v(xch.xpa.mid)
let pa_cm_ref = 0*time + $pa_cm_op
let pa_drive = v(xch.xpa.cmsink)
let pa_drive_ref = 0*time + $pa_drive_op
let oa_cm = v(xch.xoa.mid)
let oa_cm_ref = 0*time + $oa_cm_op
let oa_drive = v(xch.xoa.sinkg)
let oa_drive_ref = 0*time + $oa_drive_op
wrdata startup.dat idd idd_ref pa_cm pa_cm_ref pa_drive pa_drive_ref oa_cm oa_cm_ref oa_drive oa_drive_ref
.endc
.end
