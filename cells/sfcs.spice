* sfcs.spice - coupled PMOS follower and degenerated common-source stage
*==============================================================================

.subckt sfcs in out vdd vss isf ics

*------------------------------------------------------------------------------
* Follower bias from isf
*------------------------------------------------------------------------------
XMsfd   isf   isf   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ mirror unit 1 uA
XMsfm   pbias isf   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 1:1, 2 uA
XMpdio  pbias pbias vdd   vdd sg13_hv_pmos w=10u  l=5u  ng=1    $ PMOS unit 2 uA
XMsfsrc gate2 pbias vdd   vdd sg13_hv_pmos w=30u  l=5u  ng=3    $ 3 units, 6 uA

*------------------------------------------------------------------------------
* Replica that sets VB
*------------------------------------------------------------------------------
* One branch at the ics current holds one CS unit on top of one follower unit,
* so VB is the follower gate level at which the CS carries 8x ics.
XMcsd   ics   ics   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ mirror unit 1 uA
XMcsm   vb    ics   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 1:1, 2 uA
XRS2r   vdd   srep  vss   rhigh w=1.535u l=57.5u b=0            $ 8x RS2, width scaled
XMcsr   grep  grep  srep  vdd sg13_hv_pmos w=80u  l=1u  ng=8    $ CS unit
XMsfr   vb    vb    grep  grep sg13_hv_pmos w=40u l=2u  ng=4    $ follower unit

*------------------------------------------------------------------------------
* Coupling and follower
*------------------------------------------------------------------------------
XCc     gate  in    cap_cmim w=51.5u l=51.5u                      $ 4 pF
* Both pseudo-resistor devices sit in one n-well tied to VB. A well on the
* gate node would feed its substrate leakage into the coupling node.
XMpr1   vb    mid   mid   vb   sg13_hv_pmos w=2u  l=0.5u ng=1   $ about 1T at zero bias
XMpr2   gate  mid   mid   vb   sg13_hv_pmos w=2u  l=0.5u ng=1   $ about 1T at zero bias
XMsf    vss   gate  gate2 gate2 sg13_hv_pmos w=120u l=2u ng=12  $ 3 follower units, 6 uA

*------------------------------------------------------------------------------
* Common-source leg
*------------------------------------------------------------------------------
XRS2    vdd   scs   vss   rhigh w=12u l=57.5u b=0                 $ RS2 6.5k, 3x 1/gm with body effect
XMcs    out   gate2 scs   vdd sg13_hv_pmos w=640u l=1u  ng=64   $ 8 CS units, 16 uA
XRL2    out   vss   vss   rhigh w=3u  l=257u b=0                  $ RL2 117k for gain 10

.ends sfcs
