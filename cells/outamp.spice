*==============================================================================
* outamp.spice - output amplifier driving the column switch
*==============================================================================

.subckt outamp in out clamp vdd vss iout

*------------------------------------------------------------------------------
* Bias mirrors
*------------------------------------------------------------------------------
XMNin   iout   iout   vss    vss    sg13_hv_nmos w=8u   l=4u   ng=2  $ 4 uA diode
XMNpb   pbias  iout   vss    vss    sg13_hv_nmos w=4u   l=4u   ng=1  $ half of iout
XMPpb   pbias  pbias  vdd    vdd    sg13_hv_pmos w=10u  l=4u   ng=1  $ PMOS unit, 2 uA

* The reference is 2 uA on rhigh, and iout is V/R of rhigh, so it holds over
* process and temperature.
XMPref  vcmref pbias  vdd    vdd    sg13_hv_pmos w=10u  l=4u   ng=1  $ one unit
XRcm    vcmref vss    vss           rhigh w=1u   l=360u b=0          $ 510k, drains at 1.08 V

*------------------------------------------------------------------------------
* Input coupling and followers
*------------------------------------------------------------------------------
XCc     gin    in                   cap_cmim w=51.6u l=51.6u         $ Cc 4 pF

* The coupling node rests at vss, the simulator's starting guess, so the
* operating point converges directly. A pseudo-resistor to a raised VB left
* ngspice creeping along the subthreshold curve into a transient op.
XMNpr1  gin    gin    vss    vss    sg13_hv_nmos w=1u   l=4u   ng=1  $ off diode, 15 mHz with Cc at tt
XMNpr2  vss    vss    gin    vss    sg13_hv_nmos w=1u   l=4u   ng=1  $ antiparallel, symmetric swing
XMNset  gin    clamp  vss    vss    sg13_hv_nmos w=0.5u l=0.5u ng=1  $ settle switch to the rest level

* Each follower lifts its output by Vsg plus 0.6 V on rhigh, which keeps the
* pair's tail clear of vdd at ss and its drains in saturation at ff.
XMPfb   sfin   pbias  vdd    vdd    sg13_hv_pmos w=20u  l=4u   ng=2  $ two units, 4 uA
XRLSa   sfin   lsa    vss           rhigh w=1u   l=98.5u b=0         $ 140k, 0.6 V level shift
XMPfin  vss    gin    lsa    lsa    sg13_hv_pmos w=20u  l=2u   ng=2  $ follower, own well

XMPrb   sfref  pbias  vdd    vdd    sg13_hv_pmos w=20u  l=4u   ng=2  $ two units, 4 uA
XRLSb   sfref  lsb    vss           rhigh w=1u   l=98.5u b=0         $ matches XRLSa
XMPfref vss    vss    lsb    lsb    sg13_hv_pmos w=20u  l=2u   ng=2  $ replica of XMPfin

*------------------------------------------------------------------------------
* Degenerated pair, 6 uA a side
*------------------------------------------------------------------------------
XMPt    tail   pbias  vdd    vdd    sg13_hv_pmos w=60u  l=4u   ng=6  $ six units, 12 uA
XRSa    tail   srca   vss           rhigh w=4u   l=211.5u b=0        $ RS 73k, 0.45 V keeps 1/gm under 10%
XRSb    tail   srcb   vss           rhigh w=4u   l=211.5u b=0        $ RS 73k, 0.45 V keeps 1/gm under 10%
XMPa    draina sfin   srca   srca   sg13_hv_pmos w=160u l=1u   ng=16 $ weak inversion, gm/Id about 20
XMPb    drainb sfref  srcb   srcb   sg13_hv_pmos w=160u l=1u   ng=16 $ weak inversion, gm/Id about 20

XRLa    draina mid    vss           rhigh w=1u   l=471u b=0           $ RL/2, OA gain 3.95 for 60.2 dB
XRLb    drainb mid    vss           rhigh w=1u   l=471u b=0           $ RL/2, OA gain 3.95 for 60.2 dB
XCLa    draina mid                  cap_cmim w=18.3u l=18.3u         $ 0.5 pF, OA -3 dB at 220 kHz
XCLb    drainb mid                  cap_cmim w=18.3u l=18.3u         $ 0.5 pF, OA -3 dB at 220 kHz
XCmid   mid    vss                  cap_cmim w=36.5u l=36.5u         $ 2 pF, common mode only, 65 deg

*------------------------------------------------------------------------------
* Common-mode loop
*------------------------------------------------------------------------------
* The reference side feeds a diode that the sinks mirror, so the loop has one
* high-impedance node (the drains) and needs no Miller capacitor.
XMPet   etail  pbias  vdd    vdd    sg13_hv_pmos w=20u  l=4u   ng=2  $ two units, 4 uA
XRea    etail  esrca  vss           rhigh w=1u   l=141u b=0          $ 200k, sets loop gm
XReb    etail  esrcb  vss           rhigh w=1u   l=141u b=0          $ 200k, sets loop gm
XMPea   ediode vcmref esrca  esrca  sg13_hv_pmos w=20u  l=2u   ng=2  $ reference side
XMPeb   vss    mid    esrcb  esrcb  sg13_hv_pmos w=20u  l=2u   ng=2  $ sense side
XMNed   ediode ediode rned   vss    sg13_hv_nmos w=16u  l=4u   ng=2  $ sink unit, 2 uA
XRned   rned   vss    vss           rhigh w=1u   l=68.5u b=0         $ 97k, 0.2 V

XMNsa   draina ediode rna    vss    sg13_hv_nmos w=48u  l=4u   ng=6  $ three units, 6 uA
XRna    rna    vss    vss           rhigh w=2.92u l=68.5u b=0        $ 97k / 3, 0.2 V lifts sink ro
XMNsb   drainb ediode rnb    vss    sg13_hv_nmos w=48u  l=4u   ng=6  $ three units, 6 uA
XRnb    rnb    vss    vss           rhigh w=2.92u l=68.5u b=0        $ 97k / 3, 0.2 V lifts sink ro

*------------------------------------------------------------------------------
* Output follower, 20 uA
*------------------------------------------------------------------------------
XMPob   out    pbias  vdd    vdd    sg13_hv_pmos w=100u l=4u   ng=10 $ ten units, slews the column up
XMPo    vss    drainb out    out    sg13_hv_pmos w=30u  l=0.5u ng=3  $ own well, small Cgs for column steps

.ends outamp
