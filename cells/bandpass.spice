* bandpass.spice - Miller band-pass filter stage
*==============================================================================

.subckt bandpass in out clampb vdd vss ilf ihf ifiltr

*==============================================================================
* Bias from ifiltr
*==============================================================================
* The NMOS unit is 5u/10u at 1 uA. ifiltr is shared by both stages.
XNF1   ifiltr ifiltr vss    vss sg13_hv_nmos w=5u  l=10u ng=1  $ pin diode, 2 units
XNF2   ifiltr ifiltr vss    vss sg13_hv_nmos w=5u  l=10u ng=1
XNT1   tail   ifiltr vss    vss sg13_hv_nmos w=5u  l=10u ng=1  $ Miller tail, 2 units
XNT2   tail   ifiltr vss    vss sg13_hv_nmos w=5u  l=10u ng=1
XNP1   pb     ifiltr vss    vss sg13_hv_nmos w=5u  l=10u ng=1  $ PMOS bias branch, unit
XNV1   vb     ifiltr vss    vss sg13_hv_nmos w=5u  l=10u ng=1  $ VB branch, unit

* The PMOS unit is wide, so the follower source keeps vin within 0.3 V of vdd.
XPB1   pb     pb     vdd    vdd sg13_hv_pmos w=20u l=5u  ng=2  $ PMOS diode, unit
XPF1   vin    pb     vdd    vdd sg13_hv_pmos w=20u l=5u  ng=2  $ follower source, 3 units
XPF2   vin    pb     vdd    vdd sg13_hv_pmos w=20u l=5u  ng=2
XPF3   vin    pb     vdd    vdd sg13_hv_pmos w=20u l=5u  ng=2

*==============================================================================
* VB replica
*==============================================================================
* XPV2 copies the follower at the same current density, so vin sits one
* XPV1 Vsg below vdd and keeps its headroom at 3.0 V.
XPV1   vr     vr     vdd    vdd sg13_hv_pmos w=40u l=10u ng=4  $ sets vdd - vin near 0.8 V
XPV2   vb     vb     vr     vr  sg13_hv_pmos w=4u  l=2u  ng=1  $ follower unit, own well

*==============================================================================
* Input coupling and follower
*==============================================================================
* Every capacitor is made of 1 pF units of 25.8 um, which the layout sets as
* point-symmetric pairs in one column. With the model's area and perimeter
* terms a unit is half of the earlier 36.51 um unit (1002.59 fF against
* 1002.66 fF at tt), so each group keeps its total. The perimeter term does not
* follow the corners, so the totals differ by up to 0.02% at wcs and bcs.
XCC1   in     g      cap_cmim w=25.8u l=25.8u                    $ Cc 4 pF, 4 units
XCC2   in     g      cap_cmim w=25.8u l=25.8u
XCC3   in     g      cap_cmim w=25.8u l=25.8u
XCC4   in     g      cap_cmim w=25.8u l=25.8u

* Both pseudo-resistor devices sit in one n-well on VB, so no well leakage
* reaches the coupling node.
XPRA   vb     pm     pm     vb  sg13_hv_pmos w=2u  l=0.5u ng=1  $ about 1T at zero bias
XPRB   g      pm     pm     vb  sg13_hv_pmos w=2u  l=0.5u ng=1  $ about 1T at zero bias

XPS1   vss    g      vin    vin sg13_hv_pmos w=4u  l=2u  ng=1  $ follower, 3 units
XPS2   vss    g      vin    vin sg13_hv_pmos w=4u  l=2u  ng=1
XPS3   vss    g      vin    vin sg13_hv_pmos w=4u  l=2u  ng=1

*==============================================================================
* Pseudo-resistor gate drive
*==============================================================================
* Each gate sits one NMOS Vgs below vin. The followers sit in their own
* isolated p-wells on their sources, so the gate tracks vin at unity gain and
* Vsg of the stack is set by the tuning current alone.
XNDL   ilf    ilf    vss    vss sg13_hv_nmos w=20u l=5u  ng=2  $ pin diode, wide for a low Vdsat
XNSL   vgl    ilf    vss    vss sg13_hv_nmos w=20u l=5u  ng=2  $ Rlf gate sink, 0.2 V above vss at the vin trough
XNOL   vdd    vin    vgl    vgl sg13_hv_nmos w=0.7u l=10u ng=1 $ Vgs = Vtp + 0.5 at 1 uA

XNDH   ihf    ihf    vss    vss sg13_hv_nmos w=20u l=5u  ng=2  $ pin diode, wide for a low Vdsat
XNSH   vgh    ihf    vss    vss sg13_hv_nmos w=20u l=5u  ng=2  $ Rhf gate sink, as XNSL
XNOH   vdd    vin    vgh    vgh sg13_hv_nmos w=0.7u l=10u ng=1 $ Vgs = Vtp + 0.5 at 1 uA

*==============================================================================
* Rhf, 5 segments
*==============================================================================
* Both stacks share one n-well on vin and carry no DC. Every segment is the
* same device, so Rlf/Rhf is the segment count ratio 17/5.
XRH1   vin    vgh    rh1    vin sg13_hv_pmos w=0.35u l=10u ng=1 $ 1.3M at Vov 0.5, 5 for 6.4M
XRH2   rh1    vgh    rh2    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRH3   rh2    vgh    rh3    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRH4   rh3    vgh    rh4    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRH5   rh4    vgh    y      vin sg13_hv_pmos w=0.35u l=10u ng=1

*==============================================================================
* Rlf, 17 segments
*==============================================================================
XRL1   vin    vgl    rl1    vin sg13_hv_pmos w=0.35u l=10u ng=1 $ 17/5 of Rhf, G near 0.95 with Chf of 2 pF
XRL2   rl1    vgl    rl2    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL3   rl2    vgl    rl3    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL4   rl3    vgl    rl4    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL5   rl4    vgl    rl5    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL6   rl5    vgl    rl6    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL7   rl6    vgl    rl7    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL8   rl7    vgl    rl8    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL9   rl8    vgl    rl9    vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL10  rl9    vgl    rl10   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL11  rl10   vgl    rl11   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL12  rl11   vgl    rl12   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL13  rl12   vgl    rl13   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL14  rl13   vgl    rl14   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL15  rl14   vgl    rl15   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL16  rl15   vgl    rl16   vin sg13_hv_pmos w=0.35u l=10u ng=1
XRL17  rl16   vgl    x      vin sg13_hv_pmos w=0.35u l=10u ng=1

*==============================================================================
* Miller amplifier
*==============================================================================
* NMOS pair, because a PMOS pair has no headroom above a 2 V input at 3.0 V.
* The bodies sit on vss. Body effect lifts Vgs near 0.9 V, so the tail stays
* low and the y side keeps its drain (nd) clear of triode at the vin peak.
* Ten fingers of 9 um, not nine of 10 um, because only an even unit count
* lets both devices' centroids sit exactly on the array centre. W, L and
* area are unchanged.
XMY    nd     y      tail   vss sg13_hv_nmos w=90u l=10u ng=10 $ 900 um2 for offset, long for Vgs headroom
XMX    out    x      tail   vss sg13_hv_nmos w=90u l=10u ng=10 $ 900 um2 for offset, long for Vgs headroom

* The load is long and wide, so its offset stays small against the pair's.
* RK from the output to the diode node carries no current when balanced and
* sets Kvd near 180, which holds the output within about 0.2 V of vin under
* mismatch.
XML1   nd     nd     nl1    vdd sg13_hv_pmos w=90u l=10u ng=9  $ load diode, three in series, 2700 um2
XML2   nl1    nd     nl2    vdd sg13_hv_pmos w=90u l=10u ng=9
XML3   nl2    nd     vdd    vdd sg13_hv_pmos w=90u l=10u ng=9
XMO1   out    nd     no1    vdd sg13_hv_pmos w=90u l=10u ng=9  $ load output, matches the diode
XMO2   no1    nd     no2    vdd sg13_hv_pmos w=90u l=10u ng=9
XMO3   no2    nd     vdd    vdd sg13_hv_pmos w=90u l=10u ng=9
XRK1   out    rk1    vss    rhigh w=0.5u l=98u b=0                 $ RK 16 Mohm in 60 segments, Kvd near 180
XRK2   rk1    rk2    vss    rhigh w=0.5u l=98u b=0
XRK3   rk2    rk3    vss    rhigh w=0.5u l=98u b=0
XRK4   rk3    rk4    vss    rhigh w=0.5u l=98u b=0
XRK5   rk4    rk5    vss    rhigh w=0.5u l=98u b=0
XRK6   rk5    rk6    vss    rhigh w=0.5u l=98u b=0
XRK7   rk6    rk7    vss    rhigh w=0.5u l=98u b=0
XRK8   rk7    rk8    vss    rhigh w=0.5u l=98u b=0
XRK9   rk8    rk9    vss    rhigh w=0.5u l=98u b=0
XRK10  rk9    rk10   vss    rhigh w=0.5u l=98u b=0
XRK11  rk10   rk11   vss    rhigh w=0.5u l=98u b=0
XRK12  rk11   rk12   vss    rhigh w=0.5u l=98u b=0
XRK13  rk12   rk13   vss    rhigh w=0.5u l=98u b=0
XRK14  rk13   rk14   vss    rhigh w=0.5u l=98u b=0
XRK15  rk14   rk15   vss    rhigh w=0.5u l=98u b=0
XRK16  rk15   rk16   vss    rhigh w=0.5u l=98u b=0
XRK17  rk16   rk17   vss    rhigh w=0.5u l=98u b=0
XRK18  rk17   rk18   vss    rhigh w=0.5u l=98u b=0
XRK19  rk18   rk19   vss    rhigh w=0.5u l=98u b=0
XRK20  rk19   rk20   vss    rhigh w=0.5u l=98u b=0
XRK21  rk20   rk21   vss    rhigh w=0.5u l=98u b=0
XRK22  rk21   rk22   vss    rhigh w=0.5u l=98u b=0
XRK23  rk22   rk23   vss    rhigh w=0.5u l=98u b=0
XRK24  rk23   rk24   vss    rhigh w=0.5u l=98u b=0
XRK25  rk24   rk25   vss    rhigh w=0.5u l=98u b=0
XRK26  rk25   rk26   vss    rhigh w=0.5u l=98u b=0
XRK27  rk26   rk27   vss    rhigh w=0.5u l=98u b=0
XRK28  rk27   rk28   vss    rhigh w=0.5u l=98u b=0
XRK29  rk28   rk29   vss    rhigh w=0.5u l=98u b=0
XRK30  rk29   rk30   vss    rhigh w=0.5u l=98u b=0
XRK31  rk30   rk31   vss    rhigh w=0.5u l=98u b=0
XRK32  rk31   rk32   vss    rhigh w=0.5u l=98u b=0
XRK33  rk32   rk33   vss    rhigh w=0.5u l=98u b=0
XRK34  rk33   rk34   vss    rhigh w=0.5u l=98u b=0
XRK35  rk34   rk35   vss    rhigh w=0.5u l=98u b=0
XRK36  rk35   rk36   vss    rhigh w=0.5u l=98u b=0
XRK37  rk36   rk37   vss    rhigh w=0.5u l=98u b=0
XRK38  rk37   rk38   vss    rhigh w=0.5u l=98u b=0
XRK39  rk38   rk39   vss    rhigh w=0.5u l=98u b=0
XRK40  rk39   rk40   vss    rhigh w=0.5u l=98u b=0
XRK41  rk40   rk41   vss    rhigh w=0.5u l=98u b=0
XRK42  rk41   rk42   vss    rhigh w=0.5u l=98u b=0
XRK43  rk42   rk43   vss    rhigh w=0.5u l=98u b=0
XRK44  rk43   rk44   vss    rhigh w=0.5u l=98u b=0
XRK45  rk44   rk45   vss    rhigh w=0.5u l=98u b=0
XRK46  rk45   rk46   vss    rhigh w=0.5u l=98u b=0
XRK47  rk46   rk47   vss    rhigh w=0.5u l=98u b=0
XRK48  rk47   rk48   vss    rhigh w=0.5u l=98u b=0
XRK49  rk48   rk49   vss    rhigh w=0.5u l=98u b=0
XRK50  rk49   rk50   vss    rhigh w=0.5u l=98u b=0
XRK51  rk50   rk51   vss    rhigh w=0.5u l=98u b=0
XRK52  rk51   rk52   vss    rhigh w=0.5u l=98u b=0
XRK53  rk52   rk53   vss    rhigh w=0.5u l=98u b=0
XRK54  rk53   rk54   vss    rhigh w=0.5u l=98u b=0
XRK55  rk54   rk55   vss    rhigh w=0.5u l=98u b=0
XRK56  rk55   rk56   vss    rhigh w=0.5u l=98u b=0
XRK57  rk56   rk57   vss    rhigh w=0.5u l=98u b=0
XRK58  rk57   rk58   vss    rhigh w=0.5u l=98u b=0
XRK59  rk58   rk59   vss    rhigh w=0.5u l=98u b=0
XRK60  rk59   nd     vss    rhigh w=0.5u l=98u b=0

*==============================================================================
* Filter capacitors
*==============================================================================
* The plate with the model's series resistor faces the driven side (out, vss).
* On x or y that resistor leaves a pivot that the operating point cannot
* resolve. Clf's bottom plate is then on x and adds to Cx in layout.
XCL1   out    x      cap_cmim w=25.8u l=25.8u                    $ Clf 6 pF, 6 units
XCL2   out    x      cap_cmim w=25.8u l=25.8u
XCL3   out    x      cap_cmim w=25.8u l=25.8u
XCL4   out    x      cap_cmim w=25.8u l=25.8u
XCL5   out    x      cap_cmim w=25.8u l=25.8u
XCL6   out    x      cap_cmim w=25.8u l=25.8u
XCH1   vss    y      cap_cmim w=25.8u l=25.8u                    $ Chf 2 pF, 2 units, fH near 12 kHz
XCH2   vss    y      cap_cmim w=25.8u l=25.8u

*==============================================================================
* Settle switches
*==============================================================================
* Each switch sits in the well of the pseudo-resistor beside it, so its
* junctions rest at zero bias when off. y is clamped and released with x, so
* the Miller output rests at its DC level at release and Clf stores no lag.
* XSO shorts RK, so both load halves are diodes and the output sits at the
* diode level within a microsecond instead of charging Clf through RK.
XSG    g      clampb vb     vb  sg13_hv_pmos w=0.5u l=0.5u ng=1 $ coupling node to VB
XSX    x      clampb vin    vin sg13_hv_pmos w=0.5u l=0.5u ng=1 $ resets Clf
XSY    y      clampb vin    vin sg13_hv_pmos w=0.5u l=0.5u ng=1 $ resets Chf
XSO    out    clampb nd     vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ output to its rest level

.ends bandpass
