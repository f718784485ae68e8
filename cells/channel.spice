* channel.spice - one recording channel, top level
*==============================================================================
* Channel: preamplifier to column line
*==============================================================================
.subckt channel inp inn vcm out sel settle inshort vdd vddl vss ipre isf ics ilf ihf ifiltr iout

* signal chain
XPA   inp     inn     pa_out  vdd vss ipre short           preamp
XSF   pa_out  cs_out  clamp  vdd vss isf ics               sfcs
XBP1  cs_out  bp1_out clampb vdd vss ilf ihf ifiltr        bandpass
XBP2  bp1_out bp2_out clampb vdd vss ilf ihf ifiltr        bandpass
XOA   bp2_out oa_out  clamp vdd vss iout                   outamp
XSW   oa_out  out     sel vdd vddl vss                     colsw

* settle clamps on every coupling node
XSD   settle  clamp   clampb vdd vddl vss                  settledrv

* power-up input short, through the same level shifter
XSH   inshort short   shortb vdd vddl vss                  settledrv

* electrode leads under the passivation, to the bath
XCinp inp     vcm     cparasitic c=0.8p
XCinn inn     vcm     cparasitic c=0.8p

* nets between blocks, estimated from their lengths; the outputs of the
* preamplifier, the follower stage and both band-pass stages come with their
* extraction
XCoa  oa_out  vss     cparasitic c=30f

* this channel's stretch of the column line
XCcol out     vss     cparasitic c=60f
.ends channel
