* record.spice - a 1 kHz tone onto the column, sequencer in Icarus
*==============================================================================
* Record bench: the column sequencer drives sel, settle and a neighbour
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear


Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm sin(0 250u 1k 0 0 0)

*------------------------------------------------------------------------------
* Column sequencer, run in Icarus before the deck
*------------------------------------------------------------------------------
* measure/record_run.py runs benches/colseq_record.sv, which clocks rtl/colseq.sv
* as the array controller does, releases reset in the middle of the second slot
* and holds request low. Each change of settle, select, the neighbour's select
* and the input short becomes a 5 ns ramp of a PWL source on vddl in
* sequencer.spice, so the analog solver sees no event-driven device. Through
* d_cosim and dac_bridge, about one run in two stopped with a timestep too small
* at a select edge (design notes 1.27).
.include sequencer.spice
Rsettle settle_q settle 1k
Rsel    sel_q    sel    1k
Rnsel   nsel_q   nsel   1k
Rshort  short_q  inshort 1k

* neighbour channel's output at the far end of the 1 Vpp range
Vnb    nb_s    0  1.3
Rnb    nb_s    nb 3k
XNB    nb out nsel vdd vddl 0 colsw

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sequencer drives settle and the input short, so the fixture's own
* sources are cut off.
alter @rset[resistance] = 1e12
alter @rinsh[resistance] = 1e12

* Settle ends one frame after the first token (near 57 us). The record takes
* 40 windows from 1 ms after that.
save v(out) v(bath_rec) v(vcm) v(sel) v(settle)
tran 10n 3.1m 0 200n
let src = v(bath_rec) - v(vcm)
wrdata record.dat src v(out) v(sel) v(settle)
rusage time
.endc
.end
