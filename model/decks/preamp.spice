* preamp.spice - preamplifier DC transfer against electrode offset
*==============================================================================
* Model bench: the recording input swept about the bath potential
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/vrbias.spice

Vdd    vdd     0       {vdd}
Vbath  vcm     0       1.3
Vsweep inp     vcm     0
Vinn   inn     vcm     0
Xipre  ipre    vdd 0   vrbias vref=0.3535
XPA    inp     inn     out vdd 0 ipre 0 preamp

* the next stage's coupling capacitor carries no DC, so the output is unloaded here
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep -0.03 0.03 0.0005
wrdata preamp.dat v(out)
.endc
.end
