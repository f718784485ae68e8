* offtol_step.spice - one step of the offset-tolerance bench
*==============================================================================
* Offset tolerance: electrode with a fixed offset, 500 Hz source, fixture
*==============================================================================
@FIXTURE@
@OPTIONS@
@NODESET@

Xel    bath_rec vcm inp inn electrode_pair voff=@OFFSET@
Vsig   bath_rec vcm dc 0 ac 1

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
@CONTROL@
.endc
.end
