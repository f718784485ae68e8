* tuning.spice - band currents against the pseudo-resistors of one stage
*==============================================================================
* Tuning bench: ilf and ihf from 0.25x to 4x of the default 1 uA a stage
*==============================================================================
.param amp=0
.param iband=1u
.include $ROOT/benches/bpstage.spice

.control
set num_threads=1
set currents = ( 0.25u 0.5u 1u 2u 4u )
let rmin = 1e30
let rmax = 0
let step = 0

foreach name quarter half one two four
  let step = step + 1
  set current = $currents[$&step]
  alterparam iband = $current
  reset
  op
  let rhf = 5/@n.xbp.xrh3.nsg13_hv_pmos[gds]
  let rlf = 17/@n.xbp.xrl9.nsg13_hv_pmos[gds]
  let vov = v(xbp.vin) - v(xbp.vgl) - abs(@n.xbp.xrl9.nsg13_hv_pmos[vth])
  let rhf_m = rhf/1e6
  let rlf_m = rlf/1e6
  echo "rhf_mohm_$name = $&rhf_m"
  echo "rlf_mohm_$name = $&rlf_m"
  echo "vov_v_$name = $&vov"
  let rmin = min(rmin, rhf)
  let rmax = max(rmax, rlf)
end

* Rhf is the shorter stack and Rlf the longer, so they bound the range
let rmin_m = rmin/1e6
let rmax_m = rmax/1e6
let span = rmax/rmin
echo "r_least_mohm = $&rmin_m"
echo "r_most_mohm = $&rmax_m"
echo "r_span = $&span"
.endc
.end
