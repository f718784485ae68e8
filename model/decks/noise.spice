* noise.spice - input-referred noise spectrum, electrode shorted
*==============================================================================
* Model bench: .noise on the sparse solver from the blocks' operating point
*==============================================================================
@FIXTURE@

* KLU breaks .noise. The nodes start from the operating point that the AC run
* found, so the sparse solver converges at once instead of in half a minute.
.options gminsteps=10 itl1=300
@NODESET@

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
