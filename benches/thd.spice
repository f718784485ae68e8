* thd.spice - distortion of a 1 mVpp, 1 kHz input
*==============================================================================
* THD bench: 10 periods after 10 ms of settling, harmonics 2 to 5
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm sin(0 0.5m 1k 0 0 0)

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 2u 20m 0 2u
linearize
wrdata thd.dat v(out)
rusage time
.endc
.end
