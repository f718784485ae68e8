* noise.spice - input-referred noise spectrum, electrode shorted
*==============================================================================
* Model bench: .noise on the sparse solver
*==============================================================================
@FIXTURE@

* KLU breaks .noise. Started from the blocks' operating point, the sparse
* solver fell back to a transient op once the drawn blocks were extracted, so
* it finds its own point, by source stepping, in about half a minute.
.options gminsteps=10 itl1=300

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
