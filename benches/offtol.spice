* offtol.spice - electrode offset at which the gain drops by 5%
*==============================================================================
* Offset tolerance bench: 500 Hz gain at each offset of a fixed grid
*==============================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/opstart.spice

* Ten gmin steps of 300 iterations each find the operating point in about 30 s;
* the solver's default stepping took up to three minutes, or failed on some samples.
.options gminsteps=10 itl1=300
.param vtest=0

Xel    bath_rec vcm inp inn electrode_pair voff={vtest}
Vsig   bath_rec vcm dc 0 ac 1

Vsel   sel_s   0 {vddl}
Rsel   sel_s   sel 1k

* Small-signal gain at 500 Hz from each offset's own operating point. The
* coupling poles sit at millihertz, so they do not touch a 500 Hz figure.
.control
set num_threads=1
* The grid brackets the 5% points (near +-15 mV at every corner) and stops at
* +-20 mV: each offset is one slow operating point, and the bench is CI's longest.
set offsets = ( 0 -0.01 0.01 -0.015 0.015 -0.02 0.02 )
echo "offset_v gain_vv" > offtol.txt
foreach offset $offsets
  alterparam vtest = $offset
  reset
  op
  ac lin 1 500 500
  let gain = mag(v(out)/(v(bath_rec) - v(vcm)))
  echo "$offset $&gain" >> offtol.txt
  destroy all
end
.endc
.end
