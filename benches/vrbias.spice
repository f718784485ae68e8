* vrbias.spice - column bias generator seen by one channel
*==============================================================================
* V/R and fixed current references
*==============================================================================
* vrbias gives vref over a kit rhigh, so the pin current tracks the sheet
* resistance and temperature of the channel's own rhigh. The output is a
* current from vdd into the pin with the finite impedance of a real mirror.

.subckt vrbias pin vdd vss vref=0.5 w=2u l=100u
Vref   ref   vss    {vref}
XRref  ref   sense  vss rhigh w={w} l={l} b=0
Vsense sense vss    0
Fout   vdd   pin    Vsense 1
Rout   vdd   pin    200Meg
Cout   vdd   pin    0.5p
.ends vrbias

* fixed current from vdd into the pin
.subckt ibias pin vdd idc=1u
Iout   vdd   pin    {idc}
Rout   vdd   pin    200Meg
Cout   vdd   pin    0.5p
.ends ibias
