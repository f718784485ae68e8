* noise.spice - input-referred noise spectrum, electrode shorted
*==============================================================================
* Model bench: .noise on the sparse solver
*==============================================================================
@FIXTURE@

* KLU breaks .noise. Started from the blocks' operating point, or with ten
* spice3 gmin steps, the sparse solver fell back to a transient op once the
* drawn blocks were extracted (at tt, and at ss_cold). Dynamic gmin stepping
* from no start finds the point at every corner.
.options itl1=300

Vsig   inp     vcm     dc 0 ac 1
Vshort inn     vcm     0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Vsig dec 20 20 3k
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
