* tuning.spice - band currents against the pseudo-resistors of one stage
*==============================================================================
* Tuning bench: ilf and ihf from 0.25x to 4x of the default 1 uA a stage
*==============================================================================
.param amp=0
.param iband=1u
.include $ROOT/benches/bpstage.spice

* test currents into the ends of the two stacks, AC only
Itesty 0 xbp.y dc 0 ac 0
Itestx 0 xbp.x dc 0 ac 0

* Each stack's resistance is the real part of the impedance at its far end at
* 1 mHz, where Chf and the Miller-multiplied Clf are open beside it.
.control
set num_threads=1
set currents = ( 0.25u 0.5u 1u 2u 4u )
set rmin = 1e30
set rmax = 0
let step = 0

foreach name quarter half one two four
  setplot const
  let step = step + 1
  set current = $currents[$&step]
  alterparam iband = $current
  rusage time
  reset
  op
  let vsg = v(xbp.vin) - v(xbp.vgl)
  echo "vsg_v_$name = $&vsg"
  alter @itesty[acmag] = 1
  ac lin 1 1m 1m
  let rhf = real(v(xbp.y) - v(xbp.vin))/1e6
  echo "rhf_mohm_$name = $&rhf"
  let least = min($rmin, rhf)
  set rmin = "$&least"
  alter @itesty[acmag] = 0
  alter @itestx[acmag] = 1
  ac lin 1 1m 1m
  let rlf = real(v(xbp.x) - v(xbp.vin))/1e6
  echo "rlf_mohm_$name = $&rlf"
  let most = max($rmax, rlf)
  set rmax = "$&most"
  alter @itestx[acmag] = 0
end

* Rhf is the shorter stack and Rlf the longer, so they bound the range
setplot const
echo "r_least_mohm = $rmin"
echo "r_most_mohm = $rmax"
let span = $rmax/$rmin
echo "r_span = $&span"
rusage time
.endc
.end
