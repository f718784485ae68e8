*==============================================================================
* colsw.spice - column switch with select level shifter
*==============================================================================

.subckt colsw in out sel vdd vddl vss

*------------------------------------------------------------------------------
* Select inverter on vddl
*------------------------------------------------------------------------------
XMPil   selb  sel   vddl  vddl  sg13_hv_pmos w=2u   l=0.4u  ng=1 $ minimum length
XMNil   selb  sel   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum length

*------------------------------------------------------------------------------
* Level shifter to vdd
*------------------------------------------------------------------------------
* The pull-downs see only vddl on their gates, so they are made wide and the
* cross-coupled loads long to win at ss, 3.6 V and 1.08 V.
XMNls1  shiftb sel   vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=1 $ strong pull-down
XMNls2  shift  selb  vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=1 $ strong pull-down
XMPls1  shift  shiftb vdd  vdd   sg13_hv_pmos w=0.5u l=2u    ng=1 $ weak cross-coupled load
XMPls2  shiftb shift vdd   vdd   sg13_hv_pmos w=0.5u l=2u    ng=1 $ weak cross-coupled load

*------------------------------------------------------------------------------
* Gate drivers
*------------------------------------------------------------------------------
XMPdn   gaten shiftb vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1 $ NMOS gate driver
XMNdn   gaten shiftb vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 $ NMOS gate driver
XMPdp   gatep shift  vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1 $ PMOS gate driver
XMNdp   gatep shift  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 $ PMOS gate driver

*------------------------------------------------------------------------------
* Transmission gate
*------------------------------------------------------------------------------
XMNsw   out   gaten in    vss   sg13_hv_nmos w=4u   l=0.45u ng=1 $ Ron and injection
XMPsw   out   gatep in    vdd   sg13_hv_pmos w=10u  l=0.4u  ng=1 $ about 2.5 x NMOS

.ends colsw
