*==============================================================================
* sfcs.spice - coupled PMOS follower and degenerated common-source stage
*==============================================================================

.subckt sfcs in out clampb vdd vss isf ics

*------------------------------------------------------------------------------
* Follower bias from isf
*------------------------------------------------------------------------------
XMsfd   isf   isf   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 uA diode
XMsfm   pbias isf   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 1:1, 2 uA
XMpdio  pbias pbias vdd   vdd sg13_hv_pmos w=20u  l=10u ng=2    $ PMOS unit 2 uA
XMsfsrc gate2 pbias vdd   vdd sg13_hv_pmos w=40u  l=10u ng=4    $ 2 units, 4 uA

*------------------------------------------------------------------------------
* Replica that sets VB
*------------------------------------------------------------------------------
* One CS unit on top of one follower unit at a fifth of the CS current, so VB
* is the follower gate level at which the CS carries 5x ics.
XMcsd   ics   ics   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 uA diode
XMcsm   vb    ics   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 1:1, 2 uA
XRS2r   vdd   srep  vss   rhigh w=1.6u l=108u  b=0              $ 5x RS2, width scaled
XMcsr   grep  grep  srep  srep sg13_hv_pmos w=40u l=1u  ng=4    $ one CS unit, 2 uA
XMsfr   vb    vb    grep  grep sg13_hv_pmos w=20u l=2u  ng=2    $ one follower unit, 2 uA

*------------------------------------------------------------------------------
* Coupling and follower
*------------------------------------------------------------------------------
* The plate with the model's series resistor faces the driven side. On the
* coupling node that 55 mohm leaves a pivot of a few 1e-14 S after
* cancellation, and the operating point fails (singular matrix).
XCc     in    gate  cap_cmim w=51.5u l=51.5u                      $ Cc 4 pF
* Both pseudo-resistor devices sit in one n-well tied to VB. A well on the
* gate node would feed its substrate leakage into the coupling node.
XMpr1   vb    prm   prm   vb   sg13_hv_pmos w=2u  l=0.5u ng=1   $ 0.7T at tt, 9G at ff_hot
XMpr2   gate  prm   prm   vb   sg13_hv_pmos w=2u  l=0.5u ng=1   $ 0.7T at tt, 9G at ff_hot
XMset   gate  clampb vb   vb   sg13_hv_pmos w=0.5u l=0.5u ng=1  $ settle switch, same well
XMsf    vss   gate  gate2 gate2 sg13_hv_pmos w=40u l=2u ng=4    $ 2 follower units, 4 uA, own well

*------------------------------------------------------------------------------
* Common-source leg
*------------------------------------------------------------------------------
XRS2    vdd   scs   vss   rhigh w=8u  l=108u  b=0               $ RS2 18.4k, 4x 1/gm
XMcs    out   gate2 scs   scs  sg13_hv_pmos w=200u l=1u ng=20   $ 5 CS units, 10 uA, own well
XRL2    out   vss   vss   rhigh w=2u  l=321u  b=0               $ RL2 223k, stage gain 9.5

.ends sfcs
