* recordseq.spice - a 1 kHz tone onto the column, sequencer in Icarus
*==============================================================================
* Record bench: the column sequencer drives sel, settle and a neighbour
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice
.options method=gear

.param frame=50u
.param slot={frame/65}
.param high=100n
.param edge=5n

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm sin(0 250u 1k 0 0 0)

*------------------------------------------------------------------------------
* Sequencer inputs
*------------------------------------------------------------------------------
* Reset and hold change in the middle of the clock's low phase. The first hold
* comes after the reset synchroniser has let go, so the first token runs the
* whole frame like every later one.
Vclk   clk     0  pulse(0 {vddl} {slot-high} {edge} {edge} {high-edge} {slot})
Vrst   rst_n   0  pwl(0 0 {1.5*slot} 0 {1.5*slot+edge} {vddl})
Vhold  hold    0  pulse(0 {vddl} {4.5*slot} {edge} {edge} {4*slot} {frame})
Vreq   request 0  0

Ain    [clk rst_n hold request] [clk_d rst_d hold_d request_d] threshold
.model threshold adc_bridge in_low={vddl/2} in_high={vddl/2}

*------------------------------------------------------------------------------
* Column sequencer, compiled into build/ by make
*------------------------------------------------------------------------------
Aseq   [clk_d rst_d hold_d request_d] [settle_n sel_d nsel_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/colseq_cosim.vvp"]

*------------------------------------------------------------------------------
* Select and settle drivers on vddl
*------------------------------------------------------------------------------
* Settle arrives inverted and its driver inverts it back, so the operating
* point, which sees every d_cosim output at 0, has settle asserted.
Aset   [settle_n] [settle_q] inverting
.model inverting dac_bridge out_low={vddl} out_high=0 t_rise={edge} t_fall={edge}
Asel   [sel_d nsel_d] [sel_q nsel_q] driver
.model driver dac_bridge out_low=0 out_high={vddl} t_rise={edge} t_fall={edge}
Rsettle settle_q settle 1k
Rsel    sel_q    sel    1k
Rnsel   nsel_q   nsel   1k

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

* The sequencer drives settle, so the fixture's own settle source is cut off.
alter @rset[resistance] = 1e12

* Settle ends 12 frames after the first token (near 0.61 ms). The record takes
* 40 windows from 1 ms after that.
save v(out) v(bath_rec) v(vcm) v(sel) v(settle)
tran 10n 3.65m 0 200n
let src = v(bath_rec) - v(vcm)
wrdata record.dat src v(out) v(sel) v(settle)
rusage time
.endc
.end
