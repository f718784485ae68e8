* panoise.spice - input-referred noise of the preamplifier alone
*==============================================================================
* Noise bench: the preamplifier biased as in the channel, inputs at the bath
*==============================================================================
.include $ROOT/benches/vrbias.spice
.include $ROOT/cells/preamp.spice

Vdd    vdd     0       {vdd}
Vbath  vcm     0       1.3

* inputs joined at the bath, power-up short open
Vsig   inp     vcm     dc 0 ac 1
Vjoin  inn     vcm     0
Vshort short   0       0
Xipre  ipre    vdd 0   vrbias vref=0.3535
XPA    inp inn out vdd 0 ipre short preamp

* the SFCS coupling capacitor on its gate bias, and the wire
XCc    out     gate    cap_cmim w=51.5u l=51.5u
Vgate  gate    0       0.85
XCw    out     0       cparasitic c=40f

.control
set num_threads=1
op

* a summary interval longer than the sweep keeps only the totals
noise v(out) Vsig dec 50 30 2k 100000
setplot noise2
print inoise_total > panoise_total.txt

ac dec 50 1 10meg
let gain = mag(v(out))
meas ac g_vv max gain
let edge = g_vv / sqrt(2)
meas ac f_high_hz when gain=edge fall=last
rusage time
.endc
.end
