* preamp.spice - degenerated PMOS preamplifier with common-mode loop
*==============================================================================

.subckt preamp inp inn out vdd vss ipre

*------------------------------------------------------------------------------
* Bias from ipre
*------------------------------------------------------------------------------
* The NMOS unit is one 10u/10u finger at 1.25 uA with 279k of degeneration.
XMbias  ipre  ipre  sbias vss sg13_hv_nmos w=40u  l=10u ng=4    $ 4 units, 5 uA
XRbias  sbias vss   vss   rhigh w=4u  l=203u  b=0                 $ 279k / 4
XMfeed  pbias ipre  sfeed vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 units, 2.5 uA
XRfeed  sfeed vss   vss   rhigh w=4u  l=406u  b=0                 $ 279k / 2

* The PMOS unit is 10u/10u at 2.5 uA with 100k of degeneration.
XMpdio  pbias pbias spdio vdd sg13_hv_pmos w=10u  l=10u ng=1    $ mirror unit
XRpdio  vdd   spdio vss   rhigh w=2u  l=143u  b=0                 $ 100k
XMtail  tail  pbias stail vdd sg13_hv_pmos w=170u l=10u ng=17   $ 17 units, 42.5 uA
XRtail  vdd   stail vss   rhigh w=33.36u l=143u b=0               $ 100k / 17

*------------------------------------------------------------------------------
* Input pair and load
*------------------------------------------------------------------------------
XMinp   dp    inp   sp    tail sg13_hv_pmos w=1600u l=1u ng=160 $ 1600 um2 for flicker
XMinn   out   inn   sn    tail sg13_hv_pmos w=1600u l=1u ng=160 $ 1600 um2 for flicker
XRSp    tail  sp    vss   rhigh w=22u l=129u b=0                $ RS 8k, large for flicker
XRSn    tail  sn    vss   rhigh w=22u l=129u b=0                $ RS 8k, large for flicker

* The shared well adds the body effect to RS, which RL makes up for.
XRLp    dp    mid   vss   rhigh w=1.5u l=967u b=0               $ RL/2 for gain 30
XRLn    out   mid   vss   rhigh w=1.5u l=967u b=0               $ RL/2 for gain 30
XCLp    dp    mid   cap_cmim w=18u l=18u                          $ bypass RL/2 for the CM loop
XCLn    out   mid   cap_cmim w=18u l=18u                          $ bypass RL/2 for the CM loop

XMsinkp dp    ipre  snp   vss sg13_hv_nmos w=160u l=10u ng=16   $ 16 units, 20 uA
XRsinkp snp   vss   vss   rhigh w=15.88u l=203u b=0               $ 279k / 16, gm Rn 3
XMsinkn out   ipre  snn   vss sg13_hv_nmos w=160u l=10u ng=16   $ 16 units, 20 uA
XRsinkn snn   vss   vss   rhigh w=15.88u l=203u b=0               $ 279k / 16, gm Rn 3

*------------------------------------------------------------------------------
* Common-mode loop
*------------------------------------------------------------------------------
* The output is one drain, so common-mode noise reaches it in full. The error
* amplifier therefore integrates below the Rz-Ci zero, which makes the drains'
* common-mode impedance low in band while the loop stays one-pole near its
* crossing. The loop bleeds current from the tail, where the bleed device's own
* noise is common mode only.
XMref   ref   pbias sref  vdd sg13_hv_pmos w=10u  l=10u ng=1    $ 1 unit, 2.5 uA
XRrefs  vdd   sref  vss   rhigh w=2u  l=143u  b=0                 $ 100k
XRref   ref   vss   vss   rhigh w=1u  l=310u  b=0                 $ 458k, 1.15 V reference

XMeat   ea    pbias seat  vdd sg13_hv_pmos w=10u  l=10u ng=1    $ 1 unit, 2.5 uA
XReat   vdd   seat  vss   rhigh w=2u  l=143u  b=0                 $ 100k
XMeam   eal   mid   ea    vdd sg13_hv_pmos w=20u  l=10u ng=2    $ senses RL midpoint
XMear   cmo   ref   ea    vdd sg13_hv_pmos w=20u  l=10u ng=2
XMeal   eal   eal   vss   vss sg13_hv_nmos w=10u  l=10u ng=1    $ mirror load
XMeao   cmo   eal   vss   vss sg13_hv_nmos w=10u  l=10u ng=1    $ mirror load
XRz     cmo   cz    vss   rhigh w=1u  l=212u  b=0                 $ Rz 300k, zero near 100 kHz
XCi     cz    vss   cap_cmim w=58u l=58u                          $ Ci 5 pF

Vcmloop cmo   cmg   0
Icmloop vss   cmg   0
XMbleed tail  cmg   sbleed vss sg13_hv_nmos w=4u l=10u ng=1     $ bleeds 2.5 uA from the tail
XRbleed sbleed vss  vss   rhigh w=1u  l=106u  b=0                 $ 150k, sets loop gm

.ends preamp
