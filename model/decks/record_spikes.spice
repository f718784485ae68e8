* record_spikes.spice - spike train with input noise through the model
*==============================================================================
* Model record: seeded spikes and noise from a file through the electrode
*==============================================================================
.param vddl=1.2
@CARD@
Vbath  vcm_s   0       1.3
Rbath  vcm_s   vcm     100
Vset   settle_s 0      0
Rset   settle_s settle 1k

* the stimulus file holds spikes plus the channel's own input noise
Asrc   %vd([bath_rec vcm]) stimulus
.model stimulus filesource (file="@STIMULUS@" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Xel    bath_rec vcm inp inn electrode_pair voff=0
.include @ROOT@/benches/electrode.spice

NCH    inp inn out settle vcm 0 chmodel
Ccol   out     0       5p

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bath_rec) v(vcm) v(out)
tran 20u @STOP@ 0 20u
linearize
let src = v(bath_rec) - v(vcm)
wrdata spikes.dat src v(out)
.endc
.end
