* tuning.spice - band currents against the pseudo-resistors of one stage
*==============================================================================
* Tuning bench: ilf and ihf from 0.25x to 4x of the default 1 uA a stage
*==============================================================================
.param amp=0
.param iband=1u
.include $ROOT/benches/bpstage.spice

.control
set num_threads=1
let rmin = 1e30
let rmax = 0

alterparam iband = 0.25u
reset
op
let rhf = 5/@n.xbp.xrh3.nsg13_hv_pmos[gds]
let rlf = 17/@n.xbp.xrl9.nsg13_hv_pmos[gds]
let vov = v(xbp.vin) - v(xbp.vgl) - abs(@n.xbp.xrl9.nsg13_hv_pmos[vth])
let rhf_m = rhf/1e6
let rlf_m = rlf/1e6
echo "rhf_quarter_mohm = $&rhf_m"
echo "rlf_quarter_mohm = $&rlf_m"
echo "vov_quarter_v = $&vov"
let rmin = min(rmin, rhf)
let rmax = max(rmax, rlf)

alterparam iband = 0.5u
reset
op
let rhf = 5/@n.xbp.xrh3.nsg13_hv_pmos[gds]
let rlf = 17/@n.xbp.xrl9.nsg13_hv_pmos[gds]
let vov = v(xbp.vin) - v(xbp.vgl) - abs(@n.xbp.xrl9.nsg13_hv_pmos[vth])
let rhf_m = rhf/1e6
let rlf_m = rlf/1e6
echo "rhf_half_mohm = $&rhf_m"
echo "rlf_half_mohm = $&rlf_m"
echo "vov_half_v = $&vov"
let rmin = min(rmin, rhf)
let rmax = max(rmax, rlf)

alterparam iband = 1u
reset
op
let rhf = 5/@n.xbp.xrh3.nsg13_hv_pmos[gds]
let rlf = 17/@n.xbp.xrl9.nsg13_hv_pmos[gds]
let vov = v(xbp.vin) - v(xbp.vgl) - abs(@n.xbp.xrl9.nsg13_hv_pmos[vth])
let rhf_m = rhf/1e6
let rlf_m = rlf/1e6
echo "rhf_one_mohm = $&rhf_m"
echo "rlf_one_mohm = $&rlf_m"
echo "vov_one_v = $&vov"
let rmin = min(rmin, rhf)
let rmax = max(rmax, rlf)

alterparam iband = 2u
reset
op
let rhf = 5/@n.xbp.xrh3.nsg13_hv_pmos[gds]
let rlf = 17/@n.xbp.xrl9.nsg13_hv_pmos[gds]
let vov = v(xbp.vin) - v(xbp.vgl) - abs(@n.xbp.xrl9.nsg13_hv_pmos[vth])
let rhf_m = rhf/1e6
let rlf_m = rlf/1e6
echo "rhf_two_mohm = $&rhf_m"
echo "rlf_two_mohm = $&rlf_m"
echo "vov_two_v = $&vov"
let rmin = min(rmin, rhf)
let rmax = max(rmax, rlf)

alterparam iband = 4u
reset
op
let rhf = 5/@n.xbp.xrh3.nsg13_hv_pmos[gds]
let rlf = 17/@n.xbp.xrl9.nsg13_hv_pmos[gds]
let vov = v(xbp.vin) - v(xbp.vgl) - abs(@n.xbp.xrl9.nsg13_hv_pmos[vth])
let rhf_m = rhf/1e6
let rlf_m = rlf/1e6
echo "rhf_four_mohm = $&rhf_m"
echo "rlf_four_mohm = $&rlf_m"
echo "vov_four_v = $&vov"
let rmin = min(rmin, rhf)
let rmax = max(rmax, rlf)

* Rhf is the shorter stack and Rlf the longer, so they bound the range
let rmin_m = rmin/1e6
let rmax_m = rmax/1e6
let span = rmax/rmin
echo "r_least_mohm = $&rmin_m"
echo "r_most_mohm = $&rmax_m"
echo "r_span = $&span"
.endc
.end
