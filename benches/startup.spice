* startup.spice - start-up after a 10 us supply ramp
*==============================================================================
* Start-up bench: ramp from 0 V, judged against the operating point
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.options method=gear

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm 0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference state at full supply, settle released
op
let idd = -i(vdd)
set idd_op = "$&idd"
let level = v(xch.xpa.mid)
set pa_cm_op = "$&level"
let level = v(xch.xpa.cmdrive)
set pa_drive_op = "$&level"
let level = v(xch.xoa.mid)
set oa_cm_op = "$&level"
let level = v(xch.xoa.ediode)
set oa_drive_op = "$&level"
let level = v(xch.cs_out)
set cs_out_op = "$&level"
let level = v(xch.bp1_out)
set bp1_out_op = "$&level"
let level = v(xch.bp2_out)
set bp2_out_op = "$&level"
let level = v(out)
set column_op = "$&level"

* The transient starts from its own operating point with both supplies at 0 V,
* so the bath and the electrodes sit at 1.3 V and every capacitor is at rest.
* With uic the input gates would start at 0 V and charge through the electrodes
* in the first step. The sequencer leaves reset at the ramp's end and holds
* settle for one whole frame, and the input short until 17 slots (13 us) before
* that. Both follow vddl up.
let supply = @vdd[dc]
set vdd_param = "$&supply"
let supply = @vddl[dc]
set vddl_param = "$&supply"
let frames = 1
let release = 10u + frames*50u
let released = release + 5n
let opened = release - 17*50u/65
let openedd = opened + 5n
alter @vdd[dc] = 0
alter @vddl[dc] = 0
alter @vdd[pwl] = [ 0 0 10u $vdd_param ]
alter @vddl[pwl] = [ 0 0 10u $vddl_param ]
alter @vset[pwl] = [ 0 0 10u $vddl_param $&release $vddl_param $&released 0 ]
alter @vinsh[pwl] = [ 0 0 10u $vddl_param $&opened $vddl_param $&openedd 0 ]
save time i(vdd) v(inp) v(inn) v(xch.xpa.mid) v(xch.xpa.cmdrive) v(xch.xoa.mid) v(xch.xoa.ediode) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(out)
tran 0.1u 1m 0 0.2u

let idd = -i(vdd)
let idd_ref = 0*time + $idd_op
let pa_cm = v(xch.xpa.mid)
let pa_cm_ref = 0*time + $pa_cm_op
let pa_drive = v(xch.xpa.cmdrive)
let pa_drive_ref = 0*time + $pa_drive_op
let oa_cm = v(xch.xoa.mid)
let oa_cm_ref = 0*time + $oa_cm_op
let oa_drive = v(xch.xoa.ediode)
let oa_drive_ref = 0*time + $oa_drive_op
let cs_out = v(xch.cs_out)
let cs_out_ref = 0*time + $cs_out_op
let bp1_out = v(xch.bp1_out)
let bp1_out_ref = 0*time + $bp1_out_op
let bp2_out = v(xch.bp2_out)
let bp2_out_ref = 0*time + $bp2_out_op
let column = v(out)
let column_ref = 0*time + $column_op

* the power-up kick left on the electrodes, which decays with Rct Cdl
let kick = 1e3*(v(inp) - v(inn))
let last = kick[length(kick) - 1]
echo "electrode_kick_mv = $&last"

wrdata startup.dat idd idd_ref pa_cm pa_cm_ref pa_drive pa_drive_ref oa_cm oa_cm_ref oa_drive oa_drive_ref cs_out cs_out_ref bp1_out bp1_out_ref bp2_out bp2_out_ref column column_ref
rusage time
.endc
.end
