* gain.spice - 500 Hz gain of the transistor channel
*==============================================================================
* Model bench: sine through the electrode after the operating point
*==============================================================================
@FIXTURE@
.options klu
.options method=gear
.include @ROOT@/benches/opstart.spice

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm sin(0 200u 500 0 0 0)

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bath_rec) v(vcm) v(out)
tran 5u @STOP@ 0 10u
linearize
let src = v(bath_rec) - v(vcm)
wrdata gain.dat src v(out)
.endc
.end
