* record.spice - a 1 kHz tone onto the column, sequencer in Icarus
*==============================================================================
* Record bench: the column sequencer drives sel, settle and a neighbour
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

.param frame=50u
.param slot={frame/65}
.param edge=5n

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm sin(0 250u 1k 0 0 0)

*------------------------------------------------------------------------------
* Sequencer inputs
*------------------------------------------------------------------------------
* The array's slot clock and frame strobe run inside the Verilog wrapper
* (benches/colseq_cosim.sv); reset and request come from here. Reset lets go
* in the middle of the second slot, before the first frame strobe.
Vrst   rst_n   0  pwl(0 0 {1.5*slot} 0 {1.5*slot+edge} {vddl})
Vreq   request 0  0

Ain    [rst_n request] [rst_d request_d] threshold
.model threshold adc_bridge in_low={vddl/2} in_high={vddl/2}

*------------------------------------------------------------------------------
* Column sequencer, compiled into build/ by make
*------------------------------------------------------------------------------
Aseq   [rst_d request_d] [settle_n sel_d nsel_d short_d] sequencer
* d_cosim cannot take back a step. When the Verilog changes an output inside a
* step, d_cosim either cuts the step back to that time (and Icarus, already
* past it, then sees time run backwards if ngspice lands short) or, when the
* step is shorter than the output delay, sends the change out at once with
* the delay counted from the Verilog time. A delay longer than the longest
* step (200 ns) always takes the second way, so every select edge lags the
* Verilog clock by the same 1.1 us and no step is cut. ngspice still stops some
* runs with a timestep too small at a select edge, so measure/record_run.py
* runs the deck again with a delay of 1.2 to 2.0 us (design notes 1.25).
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/colseq_cosim.vvp"]
+ delay=1.1u

*------------------------------------------------------------------------------
* Select, settle and short drivers on vddl
*------------------------------------------------------------------------------
* Settle arrives inverted and its driver inverts it back, so the operating
* point, which sees every d_cosim output at 0, has settle asserted.
Aset   [settle_n] [settle_q] inverting
.model inverting dac_bridge out_low={vddl} out_high=0 t_rise={edge} t_fall={edge}
Asel   [sel_d nsel_d short_d] [sel_q nsel_q short_q] driver
.model driver dac_bridge out_low=0 out_high={vddl} t_rise={edge} t_fall={edge}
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

* ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is in
* it, which multiplies the analog steps. Keep the default of the other benches.
set xtrtol=7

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
