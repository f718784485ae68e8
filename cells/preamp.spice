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

* RS and both RL halves are built from one 2/64.75 um rhigh unit, so the gain
* rests on a ratio of unit counts. The 2 um unit has about 3% more resistance
* a drawn square than a 10 um strip. Its length splits that error, so at tt RS
* is 9.19k and each RL half 735k, 1.4% above and below the 66 um strip and the
* 1052 um strip they replace, and the gain is 2% lower.
XRSp1   tail  sp    vss   rhigh w=2u  l=64.75u b=0             $ RS 9.2k in five units, 0.18 V at 20 uA
XRSp2   tail  sp    vss   rhigh w=2u  l=64.75u b=0
XRSp3   tail  sp    vss   rhigh w=2u  l=64.75u b=0
XRSp4   tail  sp    vss   rhigh w=2u  l=64.75u b=0
XRSp5   tail  sp    vss   rhigh w=2u  l=64.75u b=0
XRSn1   tail  sn    vss   rhigh w=2u  l=64.75u b=0             $ RS 9.2k in five units, 0.18 V at 20 uA
XRSn2   tail  sn    vss   rhigh w=2u  l=64.75u b=0
XRSn3   tail  sn    vss   rhigh w=2u  l=64.75u b=0
XRSn4   tail  sn    vss   rhigh w=2u  l=64.75u b=0
XRSn5   tail  sn    vss   rhigh w=2u  l=64.75u b=0

* The inputs are joined from reset until just before settle is first
* released, so the pair's gate charge at power-up goes into both electrodes
* alike instead of kicking the recording electrode alone by 41 mV. The switch
* sits in an isolated p-well whose well and ring are both on inn, so none of
* its junctions is biased, even while vdd is still low. With its body on vss
* the transient benches took twice as long.
XMsh    inp   short inn   inn sg13_hv_nmos w=0.5u l=0.5u ng=1   $ power-up input short, minimum size

XRLp1   dp    rlp1  vss   rhigh w=2u  l=64.75u b=0             $ RL/2 735k in sixteen units, gain 29
XRLp2   rlp1  rlp2  vss   rhigh w=2u  l=64.75u b=0
XRLp3   rlp2  rlp3  vss   rhigh w=2u  l=64.75u b=0
XRLp4   rlp3  rlp4  vss   rhigh w=2u  l=64.75u b=0
XRLp5   rlp4  rlp5  vss   rhigh w=2u  l=64.75u b=0
XRLp6   rlp5  rlp6  vss   rhigh w=2u  l=64.75u b=0
XRLp7   rlp6  rlp7  vss   rhigh w=2u  l=64.75u b=0
XRLp8   rlp7  rlp8  vss   rhigh w=2u  l=64.75u b=0
XRLp9   rlp8  rlp9  vss   rhigh w=2u  l=64.75u b=0
XRLp10  rlp9  rlp10 vss   rhigh w=2u  l=64.75u b=0
XRLp11  rlp10 rlp11 vss   rhigh w=2u  l=64.75u b=0
XRLp12  rlp11 rlp12 vss   rhigh w=2u  l=64.75u b=0
XRLp13  rlp12 rlp13 vss   rhigh w=2u  l=64.75u b=0
XRLp14  rlp13 rlp14 vss   rhigh w=2u  l=64.75u b=0
XRLp15  rlp14 rlp15 vss   rhigh w=2u  l=64.75u b=0
XRLp16  rlp15 mid   vss   rhigh w=2u  l=64.75u b=0
XRLn1   out   rln1  vss   rhigh w=2u  l=64.75u b=0             $ RL/2 735k in sixteen units, gain 29
XRLn2   rln1  rln2  vss   rhigh w=2u  l=64.75u b=0
XRLn3   rln2  rln3  vss   rhigh w=2u  l=64.75u b=0
XRLn4   rln3  rln4  vss   rhigh w=2u  l=64.75u b=0
XRLn5   rln4  rln5  vss   rhigh w=2u  l=64.75u b=0
XRLn6   rln5  rln6  vss   rhigh w=2u  l=64.75u b=0
XRLn7   rln6  rln7  vss   rhigh w=2u  l=64.75u b=0
XRLn8   rln7  rln8  vss   rhigh w=2u  l=64.75u b=0
XRLn9   rln8  rln9  vss   rhigh w=2u  l=64.75u b=0
XRLn10  rln9  rln10 vss   rhigh w=2u  l=64.75u b=0
XRLn11  rln10 rln11 vss   rhigh w=2u  l=64.75u b=0
XRLn12  rln11 rln12 vss   rhigh w=2u  l=64.75u b=0
XRLn13  rln12 rln13 vss   rhigh w=2u  l=64.75u b=0
XRLn14  rln13 rln14 vss   rhigh w=2u  l=64.75u b=0
XRLn15  rln14 rln15 vss   rhigh w=2u  l=64.75u b=0
XRLn16  rln15 mid   vss   rhigh w=2u  l=64.75u b=0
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
