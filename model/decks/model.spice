* model.spice - 500 Hz gain of the Verilog-A channel model
*==============================================================================
* Model bench: the model behind the same electrode and column load
*==============================================================================
.include @HEADER@
.include @ROOT@/benches/electrode.spice
@CARD@
Vbath  vcm_s   0       1.3
Rbath  vcm_s   vcm     100
Vset   settle_s 0      dc 0 pwl(0 {vddl} 10u {vddl} 10.005u 0)
Rset   settle_s settle 1k

Xel    bath_rec vcm inp inn electrode_pair voff=@VOFF@
Vsig   bath_rec vcm sin(0 200u 500 0 0 0)

NCH    inp inn out settle vcm 0 chmodel
Ccol   out     0       5p

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bath_rec) v(vcm) v(out)
tran 5u @STOP@ 0 10u
linearize
let src = v(bath_rec) - v(vcm)
wrdata @NAME@.dat src v(out)
.endc
.end
