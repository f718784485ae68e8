*==============================================================================
* preamp.spice - degenerated PMOS preamplifier, common-mode loop
*==============================================================================

.subckt preamp inp inn out vdd vss ipre short

*------------------------------------------------------------------------------
* Bias from ipre
*------------------------------------------------------------------------------
* NMOS unit is 10u/10u at 1 uA over 250k (gm Rn about 3).
XMbias  ipre  ipre  sbias vss sg13_hv_nmos w=50u  l=10u ng=5    $ 5 units, 5 uA
XRbias  sbias vss   vss   rhigh w=5u  l=182.4u b=0              $ 250k / 5
XMfeed  pbias ipre  sfeed vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 units, 2 uA
XRfeed  sfeed vss   vss   rhigh w=2u  l=180.1u b=0              $ 250k / 2

* PMOS unit is 20u/10u at 2 uA over 100k.
XMpdio  pbias pbias spdio vdd sg13_hv_pmos w=20u  l=10u ng=2    $ mirror unit
XRpdio  vdd   spdio vss   rhigh w=2u  l=144.1u b=0              $ 100k
XMtail  tail  pbias stail vdd sg13_hv_pmos w=400u l=10u ng=40   $ 20 units, 40 uA
XRtail  vdd   stail vss   rhigh w=20u l=73.4u  b=0              $ 100k / 20

*------------------------------------------------------------------------------
* Input pair and load
*------------------------------------------------------------------------------
* Each input device sits in its own n-well tied to its source, so RS sees no
* body effect and the gate-to-well capacitance is bootstrapped.
XMinp   dp    inp   sp    sp   sg13_hv_pmos w=800u l=2u ng=40   $ 1600 um2 for flicker
XMinn   out   inn   sn    sn   sg13_hv_pmos w=800u l=2u ng=40   $ 1600 um2 for flicker
XRSp    tail  sp    vss   rhigh w=10u l=66u   b=0               $ RS 9k, 0.18 V at 20 uA
XRSn    tail  sn    vss   rhigh w=10u l=66u   b=0               $ RS 9k, 0.18 V at 20 uA

* The inputs are joined from reset until just before settle is first
* released, so the pair's gate charge at power-up goes into both electrodes
* alike instead of kicking the recording electrode alone by 41 mV. The switch
* sits in an isolated p-well whose well and ring are both on inn, so none of
* its junctions is biased, even while vdd is still low. With its body on vss
* the transient benches took twice as long.
XMsh    inp   short inn   inn sg13_hv_nmos w=0.5u l=0.5u ng=1   $ power-up input short, minimum size

XRLp    dp    mid   vss   rhigh w=2u  l=1052u b=0               $ RL/2, gain 30
XRLn    out   mid   vss   rhigh w=2u  l=1052u b=0               $ RL/2, gain 30
XCLp    dp    mid   cap_cmim w=44.7u l=44.7u                      $ 3 pF, mid tracks drains
XCLn    out   mid   cap_cmim w=44.7u l=44.7u                      $ 3 pF, mid tracks drains

* Most of each sink is a fixed mirror. Only one tenth is steered by the loop,
* so the loop sees little gate capacitance.
XMsinkp dp    ipre  snp   vss sg13_hv_nmos w=180u l=10u ng=18   $ 18 units, 18 uA
XRsinkp snp   vss   vss   rhigh w=18u l=183.4u b=0              $ 250k / 18
XMsinkn out   ipre  snn   vss sg13_hv_nmos w=180u l=10u ng=18   $ 18 units, 18 uA
XRsinkn snn   vss   vss   rhigh w=18u l=183.4u b=0              $ 250k / 18

XMtrimp dp    cmdrive stp  vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 units, 2 uA
XRtrimp stp   vss   vss   rhigh w=1u  l=180.1u b=0              $ 250k, halves the loop gm
XMtrimn out   cmdrive stn  vss sg13_hv_nmos w=20u  l=10u ng=2    $ 2 units, 2 uA
XRtrimn stn   vss   vss   rhigh w=1u  l=180.1u b=0              $ 250k, halves the loop gm

*------------------------------------------------------------------------------
* Common-mode loop
*------------------------------------------------------------------------------
XMref   ref   pbias sref  vdd sg13_hv_pmos w=20u  l=10u ng=2    $ 1 unit, 2 uA
XRrefs  vdd   sref  vss   rhigh w=2u  l=144.1u b=0              $ 100k
XRref   ref   vss   vss   rhigh w=1u  l=405.9u b=0              $ 575k, 1.15 V

XMcmt   cmt   pbias scmt  vdd sg13_hv_pmos w=20u  l=10u ng=2    $ 1 unit, 2 uA
XRcmt   vdd   scmt  vss   rhigh w=2u  l=144.1u b=0              $ 100k
XRcma   cmt   scma  vss   rhigh w=1u  l=211.8u b=0              $ 300k, sets loop gm
XRcmb   cmt   scmb  vss   rhigh w=1u  l=211.8u b=0              $ 300k, sets loop gm
XMcma   cml   mid   scma  cmt sg13_hv_pmos w=40u  l=10u ng=4    $ low Vsg for cmt headroom
XMcmb   cmdrive ref scmb  cmt sg13_hv_pmos w=40u  l=10u ng=4    $ low Vsg for cmt headroom
XMcml   cml   cml   scml  vss sg13_hv_nmos w=10u  l=10u ng=1    $ 1 unit, mirror load
XRcml   scml  vss   vss   rhigh w=1u  l=176.5u b=0              $ 250k
XMcmo   cmdrive cml scmo  vss sg13_hv_nmos w=10u  l=10u ng=1    $ 1 unit, mirror load
XRcmo   scmo  vss   vss   rhigh w=1u  l=176.5u b=0              $ 250k

* The error amplifier integrates on Ci below the Rz zero. This holds the
* drains' common-mode impedance near zero in band, where tail and mirror noise
* would otherwise reach the single-ended output, and leaves the loop one-pole
* near its crossing.
XRz     cmdrive cz  vss   rhigh w=1u  l=201.7u b=0              $ Rz 286k
XCi     cz    vss   cap_cmim w=96.6u l=96.6u                      $ Ci 14 pF, zero near 40 kHz

*------------------------------------------------------------------------------
* Integrator start
*------------------------------------------------------------------------------
* While the inputs are joined, Ci is held at a copy of a trim device at its
* balance current, and the error amplifier still moves cmdrive through Rz.
* Left to start from 0 V, it slewed Ci for 30 us at ss_cold with the drains
* at the rail, and the PA was still moving when settle released the SFCS.
* The switch reaches cz through 100k. Tied to cz directly it stopped the
* sparse solver's operating point at four corners.
XMrps   rep   pbias srps  vdd sg13_hv_pmos w=20u  l=10u ng=2    $ 1 unit, 2 uA
XRrps   vdd   srps  vss   rhigh w=2u  l=144.1u b=0              $ 100k
XMrpn   rep   rep   srpn  vss sg13_hv_nmos w=20u  l=10u ng=2    $ trim device copy
XRrpn   srpn  vss   vss   rhigh w=1u  l=180.1u b=0              $ 250k, as XRtrimp
XMcz    czs   short rep   vss sg13_hv_nmos w=0.5u l=0.5u ng=1   $ start switch
XRcz    cz    czs   vss   rhigh w=1u  l=72u   b=0               $ 100k, 1.4 us with Ci

.ends preamp
