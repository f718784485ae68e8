* bpstage.spice - one band-pass stage alone, its own input source and load
*==============================================================================
* Band-pass stage fixture: source, band currents and the next stage's load
*==============================================================================
.include $ROOT/benches/vrbias.spice
.include $ROOT/cells/bandpass.spice

Vdd    vdd     0       {vdd}
Vsrc   src     0       dc 1.0 ac 1 sin(1.0 {amp} 1k 0 0 0)
Rsrc   src     in      10k
Xilf   ilf     vdd     ibias idc={iband}
Xihf   ihf     vdd     ibias idc={iband}
Xifil  ifiltr  vdd     ibias idc=2u
XBP    in out clampb vdd 0 ilf ihf ifiltr bandpass

* settle switches off in DC analyses and a transient's operating point, then
* one 10 us settle pulse at the start of a transient, as the channel's driver
* gives it
Vclamp clampb_s 0      dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
Rclamp clampb_s clampb 1k

* next stage's coupling capacitor and the wire
XCn    nxt     out     cap_cmim w=51.5u l=51.5u
Vnxt   nxt     0       1.9
XCw    out     0       cparasitic c=40f
