* stability.spice - loop gain of the Miller and common-mode loops
*==============================================================================
* Stability bench: voltage and current injection at each loop's probe
*==============================================================================
.include $ROOT/benches/fixture.spice

Xel    bath_rec vcm inp inn electrode_pair voff=0
Vsig   bath_rec vcm 0

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* preamplifier common-mode loop
alter @v.xch.xpa.vcmloop[acmag] = 1
ac dec 40 10 1G
wrdata loop_pa_v.dat v(xch.xpa.cmdrive) v(xch.xpa.cmsink)
alter @v.xch.xpa.vcmloop[acmag] = 0
alter @i.xch.xpa.icmloop[acmag] = 1
ac dec 40 10 1G
let iprobe = -v.xch.xpa.vcmloop#branch
wrdata loop_pa_i.dat iprobe
alter @i.xch.xpa.icmloop[acmag] = 0

* output amplifier common-mode loop
alter @v.xch.xoa.vcmloop[acmag] = 1
ac dec 40 10 1G
wrdata loop_oa_v.dat v(xch.xoa.ediode) v(xch.xoa.sinkg)
alter @v.xch.xoa.vcmloop[acmag] = 0
alter @i.xch.xoa.icmloop[acmag] = 1
ac dec 40 10 1G
let iprobe = -v.xch.xoa.vcmloop#branch
wrdata loop_oa_i.dat iprobe
alter @i.xch.xoa.icmloop[acmag] = 0

* Miller loops of both band-pass stages, each with its real load
alter @v.xch.xbp1.vmil[acmag] = 1
ac dec 40 0.01 1G
wrdata loop_bp1_v.dat v(xch.bp1_out) v(xch.xbp1.clfb)
alter @v.xch.xbp1.vmil[acmag] = 0
alter @i.xch.xbp1.imil[acmag] = 1
ac dec 40 0.01 1G
let iprobe = -v.xch.xbp1.vmil#branch
wrdata loop_bp1_i.dat iprobe
alter @i.xch.xbp1.imil[acmag] = 0

alter @v.xch.xbp2.vmil[acmag] = 1
ac dec 40 0.01 1G
wrdata loop_bp2_v.dat v(xch.bp2_out) v(xch.xbp2.clfb)
alter @v.xch.xbp2.vmil[acmag] = 0
alter @i.xch.xbp2.imil[acmag] = 1
ac dec 40 0.01 1G
let iprobe = -v.xch.xbp2.vmil#branch
wrdata loop_bp2_i.dat iprobe
.endc
.end
