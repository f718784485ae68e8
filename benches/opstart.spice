* opstart.spice - starting guess for the operating point
*==============================================================================
* The electrodes hold the inputs through a gigaohm only, so the operating point
* starts them at the bath instead of 0 V. Benches that start from 0 V with uic
* leave this out, because ngspice would take it as the inputs' initial state.
.nodeset v(inp)=1.3 v(inn)=1.3
