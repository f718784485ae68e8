*==============================================================================
* settledrv.spice - settle level shifter and clamp drivers
*==============================================================================

.subckt settledrv settle clamp clampb vdd vddl vss

*------------------------------------------------------------------------------
* Settle inverter on vddl
*------------------------------------------------------------------------------
XMPil   settleb settle vddl vddl sg13_hv_pmos w=2u   l=0.4u  ng=1 $ minimum length
XMNil   settleb settle vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum length

*------------------------------------------------------------------------------
* Level shifter to vdd
*------------------------------------------------------------------------------
* Sized as the column switch's shifter, which wins at ss, 3.6 V and 1.08 V.
XMNls1  shiftb settle  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1 $ strong pull-down
XMNls2  shift  settleb vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1 $ strong pull-down
XMPls1  shift  shiftb  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    ng=1 $ weak cross-coupled load
XMPls2  shiftb shift   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    ng=1 $ weak cross-coupled load

*------------------------------------------------------------------------------
* Clamp drivers
*------------------------------------------------------------------------------
XMPcl   clamp  shiftb  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 $ NMOS switch gates
XMNcl   clamp  shiftb  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
XMPclb  clampb shift   vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 $ PMOS switch gates
XMNclb  clampb shift   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1

.ends settledrv
