*==============================================================================
* outamp.spice - output amplifier driving the column switch
*==============================================================================

.subckt outamp in out vdd vss iout

*------------------------------------------------------------------------------
* Bias mirrors
*------------------------------------------------------------------------------
* iout diode, two NMOS units of 2 uA
XMNin1  iout  iout  vss   vss   sg13_hv_nmos w=2u  l=4u  ng=1 $ mirror unit
XMNin2  iout  iout  vss   vss   sg13_hv_nmos w=2u  l=4u  ng=1 $ mirror unit
XMNpb   pbias iout  vss   vss   sg13_hv_nmos w=2u  l=4u  ng=1 $ 2 uA to PMOS diode

* PMOS reference, 2 uA a unit
XMPpb   pbias pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ low Vdsat unit

*------------------------------------------------------------------------------
* Bias levels VB and VCM
*------------------------------------------------------------------------------
* The levels are 2 uA times rhigh, so they hold over process because iout is
* V/R of rhigh.
XMPst   vcmref pbias vdd  vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ one unit
XRcm    vcmref vb    vss        rhigh w=1u l=90u  b=0 $ VCM - VB, 0.27 V
XRvb    vb     vss   vss        rhigh w=1u l=212u b=0 $ VB, 0.6 V

*------------------------------------------------------------------------------
* Input coupling and followers
*------------------------------------------------------------------------------
XCc     gin    in                cap_cmim w=51.6u l=51.6u $ Cc 4 pF

* pseudo-resistor, gate and well on the middle node
XMPpr1  gin    prmid prmid prmid sg13_hv_pmos w=1u l=2u ng=1 $ leakage only
XMPpr2  vb     prmid prmid prmid sg13_hv_pmos w=1u l=2u ng=1 $ leakage only

XMPfb   sfin   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ one unit
XMPfin  vss    gin   sfin  sfin  sg13_hv_pmos w=20u l=2u  ng=2 $ follower, own well

* replica follower for the reference input
XMPrb   sfref  pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ one unit
XMPfref vss    vb    sfref sfref sg13_hv_pmos w=20u l=2u  ng=2 $ matches XMPfin

*------------------------------------------------------------------------------
* Degenerated pair, 6 uA a side
*------------------------------------------------------------------------------
XMPt1   tail   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ tail unit
XMPt2   tail   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ tail unit
XMPt3   tail   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ tail unit
XMPt4   tail   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ tail unit
XMPt5   tail   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ tail unit
XMPt6   tail   pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ tail unit

XRSa    tail   srca  vss         rhigh w=3.5u l=190u b=0 $ RS, 0.45 V drop
XRSb    tail   srcb  vss         rhigh w=3.5u l=190u b=0 $ RS, 0.45 V drop

XMPa    draina sfin  srca  srca  sg13_hv_pmos w=160u l=1u ng=16 $ gm share 9%
XMPb    drainb sfref srcb  srcb  sg13_hv_pmos w=160u l=1u ng=16 $ gm share 9%

* load, no DC
XRLa    draina mid   vss         rhigh w=1u l=815u b=0 $ RL half, pair gain 6.6
XRLb    mid    drainb vss        rhigh w=1u l=815u b=0 $ RL half, pair gain 6.6
XCLa    draina mid               cap_cmim w=18u l=18u $ midpoint tracks drains
XCLb    drainb mid               cap_cmim w=18u l=18u $ midpoint tracks drains

*------------------------------------------------------------------------------
* Common-mode loop
*------------------------------------------------------------------------------
XMPe1   etail  pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ error amp tail
XMPe2   etail  pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ error amp tail
XRea    etail  esrca vss         rhigh w=1u l=176u b=0 $ gm Re about 12
XReb    etail  esrcb vss         rhigh w=1u l=176u b=0 $ gm Re about 12
XMPea   ediode vcmref esrca esrca sg13_hv_pmos w=20u l=2u ng=2 $ reference side
XMPeb   vss    mid   esrcb esrcb sg13_hv_pmos w=20u l=2u ng=2 $ sense side
XMNed   ediode ediode rned vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRned   rned   vss   vss         rhigh w=1u l=53u b=0 $ 0.15 V at 2 uA

* loop probe, zero in normal use
Vcmloop ediode sinkg 0
Icmloop vss    sinkg 0

* Miller capacitor from the load midpoint to the sink gates, which carries no
* differential signal, so the loop is one-pole without loading the pair.
XCm     mid    sinkg             cap_cmim w=18u l=18u $ 0.5 pF, 80 deg

XMNsa1  draina sinkg rna1  vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRna1   rna1   vss   vss         rhigh w=1u l=53u b=0 $ gm Rn about 2
XMNsa2  draina sinkg rna2  vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRna2   rna2   vss   vss         rhigh w=1u l=53u b=0 $ gm Rn about 2
XMNsa3  draina sinkg rna3  vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRna3   rna3   vss   vss         rhigh w=1u l=53u b=0 $ gm Rn about 2
XMNsb1  drainb sinkg rnb1  vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRnb1   rnb1   vss   vss         rhigh w=1u l=53u b=0 $ gm Rn about 2
XMNsb2  drainb sinkg rnb2  vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRnb2   rnb2   vss   vss         rhigh w=1u l=53u b=0 $ gm Rn about 2
XMNsb3  drainb sinkg rnb3  vss   sg13_hv_nmos w=5u  l=4u  ng=1 $ sink unit
XRnb3   rnb3   vss   vss         rhigh w=1u l=53u b=0 $ gm Rn about 2

*------------------------------------------------------------------------------
* Output follower, 20 uA
*------------------------------------------------------------------------------
XMPo1   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo2   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo3   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo4   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo5   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo6   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo7   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo8   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo9   out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo10  out    pbias vdd   vdd   sg13_hv_pmos w=8u  l=2u  ng=1 $ bias unit
XMPo    vss    drainb out  out   sg13_hv_pmos w=100u l=0.5u ng=10 $ low Vsg, own well

.ends outamp
