* bpband.spice - gain and band edges of one band-pass stage
*==============================================================================
* Band bench: AC response of the stage from its own operating point
*==============================================================================
.param amp=0
.param iband=1u
.include $ROOT/benches/bpstage.spice

* The input coupling pole sits at millihertz, far below the edges read here.
.control
set num_threads=1
op
ac dec 50 0.1 1meg
let gain_db = vdb(out) - vdb(in)
meas ac peak_db max gain_db
let edge = peak_db - 3
meas ac f_low_hz when gain_db=edge rise=1
meas ac f_high_hz when gain_db=edge fall=last
let g = 10^(peak_db/20)
echo "g_vv = $&g"
rusage time
.endc
.end
