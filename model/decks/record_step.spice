* record_step.spice - recovery of the model from an electrode-offset step
*==============================================================================
* Model record: 10 mV half-cell step under a 500 Hz probe tone
*==============================================================================
.param vddl=1.2
@CARD@
Vbath  vcm_s   0       1.3
Rbath  vcm_s   vcm     100
Vset   settle_s 0      pwl(@SETTLE@)
Rset   settle_s settle 1k

* recording electrode with its half-cell potential stepped
Vhalf  vcm     cell    pwl(0 0 @STEP@ 0 @STEPEND@ @OFFSET@)
Vsig   cell    sig     sin(0 200u 500 0 0 0)
Rsol   sig     layer   10k
Rct    layer   inp     1G
Cdl    layer   inp     160p
XEref  vcm     inn     electrode rs=1k rct=100Meg cdl=1.6n voff=0
.include @ROOT@/benches/electrode.spice

NCH    inp inn out settle vcm 0 chmodel
Ccol   out     0       5p

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sig) v(cell) v(out)
tran 20u @STOP@ 0 20u
linearize
let src = v(sig) - v(cell)
wrdata @NAME@.dat src v(out)
.endc
.end
