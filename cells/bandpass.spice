* bandpass.spice - Miller band-pass filter stage
*==============================================================================

.subckt bandpass in out vdd vss ilf ihf ifiltr

*==============================================================================
* Bias mirrors
*==============================================================================
* The NMOS unit is w=2u l=10u at 1 uA, the PMOS unit w=10u l=10u at 1 uA.

* ifiltr, 2 uA
XNF1   ifiltr ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ input diode, unit
XNF2   ifiltr ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ input diode, unit
XNT1   tail   ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ Miller tail, 4 units
XNT2   tail   ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1
XNT3   tail   ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1
XNT4   tail   ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1
XNP1   pb     ifiltr vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ PMOS bias branch

* PMOS side
XPB1   pb     pb     vdd    vdd sg13_hv_pmos w=10u l=10u ng=1  $ PMOS diode, unit
XPF1   vin    pb     vdd    vdd sg13_hv_pmos w=10u l=10u ng=1  $ follower source, 2 units
XPF2   vin    pb     vdd    vdd sg13_hv_pmos w=10u l=10u ng=1
XPV1   vb     pb     vdd    vdd sg13_hv_pmos w=10u l=10u ng=1  $ VB branch, unit

* ilf and ihf, 1 uA each
XNDL   ilf    ilf    vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ input diode, unit
XNSL   vgl    ilf    vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ Rlf gate sink, unit
XNDH   ihf    ihf    vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ input diode, unit
XNSH   vgh    ihf    vss    vss sg13_hv_nmos w=2u  l=10u ng=1  $ Rhf gate sink, unit

*==============================================================================
* Input coupling and follower
*==============================================================================
* VB is one NMOS diode of w/l 1u/20u at 1 uA, so vin = VB + Vsg sits near 2 V.

XNV1   vb     vb     nv     vss sg13_hv_nmos w=1u  l=10u ng=1  $ VB diode, upper half
XNV2   nv     vb     vss    vss sg13_hv_nmos w=1u  l=10u ng=1  $ VB diode, lower half

XCC1   g      in     cap_cmim w=36.51u l=36.51u                   $ Cc, 2 pF unit
XCC2   g      in     cap_cmim w=36.51u l=36.51u                   $ Cc, 2 pF unit

XPRA   pm     pm     vb     vb  sg13_hv_pmos w=1u   l=2u  ng=1  $ pseudo-resistor, VB side
XPRB   pm     pm     g      g   sg13_hv_pmos w=1u   l=2u  ng=1  $ pseudo-resistor, gate side

XPS    vss    g      vin    vin sg13_hv_pmos w=10u l=2u  ng=1  $ follower, own n-well

*==============================================================================
* Pseudo-resistor gate drive
*==============================================================================
* Each gate sits one NMOS Vgs below vin, so Vsg of the stack follows the
* tuning current and not the signal.

XNOL   vdd    vin    vgl    vss sg13_hv_nmos w=2u  l=10u ng=1  $ Rlf gate follower
XNOH   vdd    vin    vgh    vss sg13_hv_nmos w=2u  l=10u ng=1  $ Rhf gate follower

*==============================================================================
* Rhf, 4 segments
*==============================================================================
* Stacks share one n-well on vin and carry no DC.

XRH1   vin    vgh    rh1    vin sg13_hv_pmos w=0.3u l=10u ng=1  $ narrow for high R
XRH2   rh1    vgh    rh2    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRH3   rh2    vgh    rh3    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRH4   rh3    vgh    y      vin sg13_hv_pmos w=0.3u l=10u ng=1

*==============================================================================
* Rlf, 10 segments
*==============================================================================

XRL1   vin    vgl    rl1    vin sg13_hv_pmos w=0.3u l=10u ng=1  $ narrow for high R
XRL2   rl1    vgl    rl2    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL3   rl2    vgl    rl3    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL4   rl3    vgl    rl4    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL5   rl4    vgl    rl5    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL6   rl5    vgl    rl6    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL7   rl6    vgl    rl7    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL8   rl7    vgl    rl8    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL9   rl8    vgl    rl9    vin sg13_hv_pmos w=0.3u l=10u ng=1
XRL10  rl9    vgl    x      vin sg13_hv_pmos w=0.3u l=10u ng=1

*==============================================================================
* Miller amplifier
*==============================================================================
* NMOS pair, because a PMOS pair has no headroom above a 1.9 V input at
* ss_cold and 3.0 V. x is the inverting input on the output side.

XMY1   nd     y      tail   vss sg13_hv_nmos w=450u l=2u ng=45  $ pair, 900 um2 for offset
XMX1   out    x      tail   vss sg13_hv_nmos w=450u l=2u ng=45  $ pair, 900 um2 for offset

XML1   nd     nd     nl1    vdd sg13_hv_pmos w=10u l=10u ng=1  $ load diode, sets Kvd
XML2   nl1    nd     vdd    vdd sg13_hv_pmos w=10u l=10u ng=1
XMO1   out    nd     no1    vdd sg13_hv_pmos w=10u l=10u ng=1  $ load output, sets Kvd
XMO2   no1    nd     vdd    vdd sg13_hv_pmos w=10u l=10u ng=1

*==============================================================================
* Filter capacitors and loop probe
*==============================================================================
* Vmil and Imil stay zero except in the stability testbench.

Vmil   out    clfb   0
Imil   vss    clfb   0

XCL1   x      clfb   cap_cmim w=36.51u l=36.51u                   $ Clf, 2 pF unit
XCL2   x      clfb   cap_cmim w=36.51u l=36.51u                   $ Clf, 2 pF unit
XCL3   x      clfb   cap_cmim w=36.51u l=36.51u                   $ Clf, 2 pF unit
XCH1   y      vss    cap_cmim w=36.51u l=36.51u                   $ Chf, 2 pF unit
XCH2   y      vss    cap_cmim w=36.51u l=36.51u                   $ Chf, 2 pF unit

.ends bandpass
