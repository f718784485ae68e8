*==============================================================================
* sfcs.spice - coupled, degenerated NMOS common-source stage, folded
*==============================================================================

.subckt sfcs in out clamp vdd vss isf ics

*------------------------------------------------------------------------------
* Bias pins
*------------------------------------------------------------------------------
* isf sinks part of the CS current at the output, so RL2 can be large enough
* for a degeneration loop gain near 6 and the output still sits near 1.9 V.
XMsfd   isf   isf   ssfd  vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 uA diode
XRsfd   ssfd  vss   vss   rhigh w=1u  l=73u   b=0               $ 100k, 0.2 V
XMsnk   out   isf   ssnk  vss sg13_hv_nmos w=40u  l=10u ng=4    $ 1:2, 4 uA from the output
XRsnk   ssnk  vss   vss   rhigh w=2u  l=73u   b=0               $ 50k, 0.2 V

* The replica is one CS unit over 5x RS2, so VB is the gate level at which the
* CS carries 5x ics.
XMcsd   ics   ics   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 uA diode
XMcsm   pcs   ics   vss   vss sg13_hv_nmos w=20u  l=10u ng=2    $ 1:1, 2 uA
XMpcd   pcs   pcs   vdd   vdd sg13_hv_pmos w=20u  l=10u ng=2    $ PMOS unit 2 uA
XMpcr   vcas  pcs   vdd   vdd sg13_hv_pmos w=20u  l=10u ng=2    $ 1:1 into the replica
XMcasr  vcas  vcas  vb    vss sg13_hv_nmos w=20u  l=2u  ng=2    $ one cascode unit, 2 uA
XMrep   vb    vb    srep  vss sg13_hv_nmos w=20u  l=1u  ng=2    $ one CS unit, 2 uA
XRS2r   srep  vss   vss   rhigh w=1.6u l=119u  b=0              $ 5x RS2, one RS2 unit

*------------------------------------------------------------------------------
* Coupling
*------------------------------------------------------------------------------
* The plate with the model's series resistor faces the driven side. On the
* coupling node that 55 mohm leaves a pivot of a few 1e-14 S after
* cancellation, and the operating point fails (singular matrix).
XCc     in    gate  cap_cmim w=51.5u l=51.5u                      $ Cc 4 pF
* Both pseudo-resistor devices sit in one n-well tied to VB. A well on the
* gate node would feed its substrate leakage into the coupling node. The two
* diodes are antiparallel, so a coupling node far from VB, as the simulator's
* gmin stepping leaves it at cold corners, is pulled back along a diode curve.
XMpr1   vb    gate  gate  vb   sg13_hv_pmos w=1u  l=2u   ng=1   $ on for gate below VB
XMpr2   gate  vb    vb    vb   sg13_hv_pmos w=1u  l=2u   ng=1   $ on for gate above VB
XMset   gate  clamp vb    vb   sg13_hv_nmos w=0.5u l=0.5u ng=1  $ settle switch in a p-well on vb, so no junction leaks; 0.85 V is too low for a PMOS

*------------------------------------------------------------------------------
* Common-source leg
*------------------------------------------------------------------------------
* The NMOS takes its input and its source from vss, and the PMOS mirror hands
* its current to RL2 on vss, so the output carries no supply ripple. The
* cascode keeps the mirror diode, which follows vdd, off the CS drain, whose
* overlap capacitance would otherwise put the ripple on the coupling node.
* RS2 is five units of the replica's own resistor, so the CS carries 5x ics.
* Five 1.6 um strips are higher than one 8 um strip of the same length, and
* the stage's current and gain had rested on that difference. The units are
* 119 um and RL2 is 444 um to keep the gain and the output level.
XRS2a   scs   vss   vss   rhigh w=1.6u l=119u  b=0              $ RS2 20k in five units, 6x 1/gm with body effect
XRS2b   scs   vss   vss   rhigh w=1.6u l=119u  b=0
XRS2c   scs   vss   vss   rhigh w=1.6u l=119u  b=0
XRS2d   scs   vss   vss   rhigh w=1.6u l=119u  b=0
XRS2e   scs   vss   vss   rhigh w=1.6u l=119u  b=0
XMcs    cd    gate  scs   vss sg13_hv_nmos w=100u l=1u ng=10    $ 5 CS units, 10 uA, weak inversion
XMcas   fold  vcas  cd    vss sg13_hv_nmos w=100u l=2u ng=10    $ 5 cascode units
XMfd    fold  fold  sfd   vdd sg13_hv_pmos w=40u  l=4u ng=4     $ mirror diode
XRfd    vdd   sfd   vss   rhigh w=4u  l=44u   b=0               $ 15k, 0.15 V
XMfo    out   fold  sfo   vdd sg13_hv_pmos w=40u  l=4u ng=4     $ mirror output, 1:1
XRfo    vdd   sfo   vss   rhigh w=4u  l=44u   b=0               $ 15k, 0.15 V
XRL2    out   vss   vss   rhigh w=2u  l=444u  b=0               $ RL2 310k, stage gain 9.5, output near 1.9 V

.ends sfcs
