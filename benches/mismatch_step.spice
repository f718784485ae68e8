* mismatch_step.spice - one step of a mismatch sample
*==============================================================================
* Mismatch command bench: electrode, 500 Hz source and the fixture
*==============================================================================
@FIXTURE@
@OPTIONS@
@NODESET@

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm dc 0 ac 1 sin(0 200u 500 0 0 0)

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
