* fixture.spice - supplies, bias currents, channel and column load
*==============================================================================
* Channel fixture shared by the benches
*==============================================================================
.include $ROOT/benches/electrode.spice
.include $ROOT/benches/vrbias.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/sfcs.spice
.include $ROOT/cells/bandpass.spice
.include $ROOT/cells/outamp.spice
.include $ROOT/cells/colsw.spice
.include $ROOT/cells/settledrv.spice
.include $ROOT/cells/channel.spice

* supplies
Vdd    vdd_s   0       {vdd}
Rdd    vdd_s   vdd     1
Vddl   vddl_s  0       {vddl}
Rddl   vddl_s  vddl    10
Vddb   vddb    0       {vdd}
Vbath  vcm_s   0       1.3
Rbath  vcm_s   vcm     100

* Settle is released in every DC analysis, a transient's own operating point
* included (ngspice takes the dc value there). Each transient then starts with
* one settle pulse of 10 us, which puts every coupling node on its bias before
* the record, and releases it with a 5 ns edge. Benches that pulse it set their
* own pwl.
Vset   settle_s 0      dc 0 pwl(0 {vddl} 10u {vddl} 10.005u 0)
Rset   settle_s settle 1k

* The power-up input short is open unless a bench drives it.
Vinsh  inshort_s 0     dc 0 pwl(0 0 1 0)
Rinsh  inshort_s inshort 1k

* bench currents: V/R of a kit rhigh where gain rides on them
Xipre  ipre    vddb 0  vrbias vref=0.3535
Xisf   isf     vddb    ibias  idc=2u
Xics   ics     vddb 0  vrbias vref=0.1414
Xilf   ilf     vddb    ibias  idc=2u
Xihf   ihf     vddb    ibias  idc=2u
Xifil  ifiltr  vddb    ibias  idc=4u
Xiout  iout    vddb 0  vrbias vref=0.2828

* channel and the column: 5 pF and the rest of the column
XCH    inp inn vcm out sel settle inshort vdd vddl 0 ipre isf ics ilf ihf ifiltr iout channel
Ccol   out     0       5p
