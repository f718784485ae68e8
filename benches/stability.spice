* stability.spice - loop gain of the Miller and common-mode loops
*==============================================================================
* Stability bench: voltage and current injection at each loop's probe
*==============================================================================
.include $ROOT/benches/fixture.spice
.options klu
.include $ROOT/benches/opstart.spice

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm 0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

* Common-mode loop breaks: measure/stability.py moves the gates of the sinks
* that each loop steers onto a net of their own (cmtrim in the preamplifier,
* edtrim in the output amplifier), joined to the loop through a zero-valued
* probe inside the block, because the extracted blocks renumber their devices.
Ipa    0     xch.xpa.cmtrim  0
Ioa    0     xch.xoa.edtrim  0

* Miller loop break: a negative copy of each stage's Clf (same model, six
* units) cancels it in AC, and a real copy in the same orientation closes the
* loop through a zero-valued probe. Names of devices are not used, because the
* extracted stage renumbers them.
Cneg1  xch.bp1_out  xch.xbp1.x  cmim_core l=25.8 w=25.8 scale=-6
Vmil1  xch.bp1_out  mil1  0
Imil1  0     mil1   0
XClf1a mil1  xch.xbp1.x  cap_cmim w=25.8u l=25.8u
XClf1b mil1  xch.xbp1.x  cap_cmim w=25.8u l=25.8u
XClf1c mil1  xch.xbp1.x  cap_cmim w=25.8u l=25.8u
XClf1d mil1  xch.xbp1.x  cap_cmim w=25.8u l=25.8u
XClf1e mil1  xch.xbp1.x  cap_cmim w=25.8u l=25.8u
XClf1f mil1  xch.xbp1.x  cap_cmim w=25.8u l=25.8u
Cneg2  xch.bp2_out  xch.xbp2.x  cmim_core l=25.8 w=25.8 scale=-6
Vmil2  xch.bp2_out  mil2  0
Imil2  0     mil2   0
XClf2a mil2  xch.xbp2.x  cap_cmim w=25.8u l=25.8u
XClf2b mil2  xch.xbp2.x  cap_cmim w=25.8u l=25.8u
XClf2c mil2  xch.xbp2.x  cap_cmim w=25.8u l=25.8u
XClf2d mil2  xch.xbp2.x  cap_cmim w=25.8u l=25.8u
XClf2e mil2  xch.xbp2.x  cap_cmim w=25.8u l=25.8u
XClf2f mil2  xch.xbp2.x  cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* preamplifier common-mode loop
alter @v.xch.xpa.vcmbreak[acmag] = 1
ac dec 40 10 1G
wrdata loop_pa_v.dat v(xch.xpa.cmdrive) v(xch.xpa.cmtrim)
alter @v.xch.xpa.vcmbreak[acmag] = 0
alter @ipa[acmag] = 1
ac dec 40 10 1G
let iprobe = -v.xch.xpa.vcmbreak#branch
wrdata loop_pa_i.dat iprobe
alter @ipa[acmag] = 0

* output amplifier common-mode loop
alter @v.xch.xoa.vedbreak[acmag] = 1
ac dec 40 10 1G
wrdata loop_oa_v.dat v(xch.xoa.ediode) v(xch.xoa.edtrim)
alter @v.xch.xoa.vedbreak[acmag] = 0
alter @ioa[acmag] = 1
ac dec 40 10 1G
let iprobe = -v.xch.xoa.vedbreak#branch
wrdata loop_oa_i.dat iprobe
alter @ioa[acmag] = 0

* Miller loops of both band-pass stages, each with its real load
alter @vmil1[acmag] = 1
ac dec 40 0.01 1G
wrdata loop_bp1_v.dat v(xch.bp1_out) v(mil1)
alter @vmil1[acmag] = 0
alter @imil1[acmag] = 1
ac dec 40 0.01 1G
let iprobe = -vmil1#branch
wrdata loop_bp1_i.dat iprobe
alter @imil1[acmag] = 0

alter @vmil2[acmag] = 1
ac dec 40 0.01 1G
wrdata loop_bp2_v.dat v(xch.bp2_out) v(mil2)
alter @vmil2[acmag] = 0
alter @imil2[acmag] = 1
ac dec 40 0.01 1G
let iprobe = -vmil2#branch
wrdata loop_bp2_i.dat iprobe
rusage time
.endc
.end
