* electrode.spice - Randles electrode with half-cell offset
*==============================================================================
* Electrode models for the benches
*==============================================================================
* Solution resistance rs in series with the double layer: charge-transfer
* resistance rct across the double-layer capacitance cdl. |Z| is 1 Mohm at
* 1 kHz with the defaults. voff is the half-cell potential, bath to tip.

.subckt electrode bath tip rs=10k rct=1G cdl=160p voff=0
Vhalf  bath  cell   {voff}
Rsol   cell  layer  {rs}
Rct    layer tip    {rct}
Cdl    layer tip    {cdl}
.ends electrode

* recording electrode from sig, reference electrode (ten times the area) from the bath
.subckt electrode_pair sig bath inp inn voff=0
XErec  sig   inp    electrode rs=10k rct=1G   cdl=160p voff={voff}
XEref  bath  inn    electrode rs=1k  rct=100Meg cdl=1.6n voff=0
.ends electrode_pair
