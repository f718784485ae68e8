* power.spice - idle power with the bench currents
*==============================================================================
* Power bench: supply currents averaged over an idle transient
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm 0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
tran 0.1u 100u
meas tran idd  avg i(Vdd)  from=50u to=100u
meas tran iddb avg i(Vddb) from=50u to=100u
meas tran iddl avg i(Vddl) from=50u to=100u
meas tran vsupply avg v(vdd_s)  from=50u to=100u
meas tran vlogic  avg v(vddl_s) from=50u to=100u
let supply = -idd
let bench = -iddb
let logic = -iddl
let supply_ua = supply*1e6
let bench_ua = bench*1e6
let power_mw = (vsupply*(supply + bench) + vlogic*logic)*1e3
echo "supply_ua = $&supply_ua"
echo "bench_ua = $&bench_ua"
echo "power_mw = $&power_mw"
rusage time
.endc
.end
