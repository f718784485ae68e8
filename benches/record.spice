* record.spice - a 1 kHz tone onto the column, multiplexer cycling
*==============================================================================
* Record bench: 65 slots at 20 kS/s, a neighbour in the other 64
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

.param frame=50u
.param slot={frame/65}
.param gap=20n
.param edge=5n

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm sin(0 250u 1k 0 0 0)

* this channel in slot 0, the neighbour in slots 1 to 64
Vsel   sel_s   0  pulse(0 {vddl} {gap} {edge} {edge} {slot-gap-2*edge} {frame})
Rsel   sel_s   sel 1k
Vnsel  nsel_s  0  pulse(0 {vddl} {slot+gap} {edge} {edge} {frame-slot-2*gap-2*edge} {frame})
Rnsel  nsel_s  nsel 1k

* neighbour channel's output at the far end of the 1 Vpp range
Vnb    nb_s    0  1.3
Rnb    nb_s    nb 3k
XNB    nb out nsel vdd vddl 0 colsw

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(bath_rec) v(vcm) v(sel) v(settle)
tran 10n 3.1m 0 200n
let src = v(bath_rec) - v(vcm)
wrdata record.dat src v(out) v(sel) v(settle)
rusage time
.endc
.end
