* sfcsthd.spice - distortion of the follower and CS stage alone
*==============================================================================
* THD bench: 30 mVpp, 1 kHz at the stage input, harmonics 2 to 5
*==============================================================================
.include $ROOT/benches/vrbias.spice
.include $ROOT/cells/sfcs.spice
.options method=gear

* supply, source and the channel's bias currents
Vdd    vdd     0       {vdd}
Vsrc   src     0       dc 1.5 sin(1.5 15m 1k 0 0 0)
Rsrc   src     in      10k
Xisf   isf     vdd     ibias  idc=2u
Xics   ics     vdd 0   vrbias vref=0.1414
XSF    in out clamp vdd 0 isf ics sfcs

* The clamp is held for the first 10 us, as the settle pulse holds it, and
* released with a 5 ns edge.
Vclamp clamp_s 0       dc 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Rclamp clamp_s clamp   1k

* first band-pass stage's coupling capacitor and the wire
XCn    out     nxt     cap_cmim w=51.5u l=51.5u
Vnxt   nxt     0       1.0
XCw    out     0       cparasitic c=40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 2u 12m 0 2u
linearize v(in) v(out)
wrdata sfcsthd.dat v(in) v(out)
rusage time
.endc
.end
