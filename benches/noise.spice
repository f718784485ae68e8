* noise.spice - input-referred noise, electrode shorted
*==============================================================================
* Noise bench: .noise from 30 Hz to 2 kHz on the schematic
*==============================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/opstart.spice

* electrodes shorted
Vsig   inp     vcm     dc 0 ac 1
Vshort inn     vcm     0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

* the recording electrode alone, loaded by the channel's input capacitance
Vetst  ebath   0       dc 0 ac 1
XEalone ebath  etip    electrode rs=10k rct=1G cdl=160p voff=0
Cetip  etip    0       5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a summary interval longer than the sweep keeps each device's total and prints nothing
noise v(out) Vsig dec 50 30 2k 100000
setplot noise2
let vn_uv = inoise_total*1e6
echo "vn_uv = $&vn_uv"
print all > noise_parts.txt
noise v(etip) Vetst dec 50 30 2k
setplot noise4
let electrode_uv = onoise_total*1e6
echo "electrode_uv = $&electrode_uv"

* spectrum for the datasheet
noise v(out) Vsig dec 10 1 10k
setplot noise5
wrdata noise_spectrum.dat inoise_spectrum
rusage time
.endc
.end
