* blocks.spice - operating point and AC response of every stage
*==============================================================================
* Model bench: node probes from preamplifier to column, electrode shorted
*==============================================================================
@FIXTURE@
.options klu
.include @ROOT@/benches/opstart.spice

Vsig   inp     vcm     dc 0 ac 1
Vshort inn     vcm     0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > op.txt
save @PROBES@ i(vsig)
ac dec 20 1e-4 1e5
wrdata blocks_ac.dat @PROBES@ i(vsig)
.endc
.end
