.. layout.rst - the drawn blocks of the channel

Layout of the drawn blocks
==========================

The preamplifier, the follower and CS stage and the band-pass stage are drawn. Each is a short
klayout.db script in ``layout/`` that places the kit's PCells one at a time from a device table
at its top and joins them with straight metal on fixed tracks, with no general router.
``make layout`` draws every block into ``build/gds`` and ``make plot`` writes the plots shown
below. Each block has its own sign-off configuration (``signoff/preamp.toml``,
``signoff/sfcs.toml``, ``signoff/bandpass.toml``) with DRC, LVS, its locked row and a planted
layout fault, and every channel bench simulates the three blocks extracted. Magic gives every
finger of a device its own device, so ``make extracted`` writes a copy of each block's netlist
in which the fingers of each device are joined (``extract/merge.py``), with every wiring
capacitor kept, and the channel simulates that copy. The block configurations simulate Magic's
netlist as it stands.

The blocks' sizes and critical nodes are summarized below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 44

   * - Block
     - Size
     - Area
     - Critical nodes, extracted
   * - Preamplifier
     - 124.6 x 1011.7 um
     - 126,100 um2
     - inp 42.9 fF and inn 44.2 fF to anything but their own well (at most 50 fF each)
   * - Follower and CS stage
     - 99.3 x 313.6 um
     - 31,121 um2
     - gate 0.049 fF to clamp (at most 10 fF), 63.3 fF in all
   * - Band-pass stage (two a channel)
     - 104.2 x 845.5 um
     - 88,131 um2
     - x 287.6 fF, y 219.7 fF, g 112.7 fF

1 Preamplifier
--------------

1.1 Design
~~~~~~~~~~

The preamplifier is drawn by ``layout/preamp.py`` in the same way as the band-pass stage. A
device table at the top lists every MOS device with its unit count, every rhigh resistor with its
number of straight series segments, and every cap_cmim with its unit count. The units are placed
one at a time and joined by Metal2 stubs, one Metal3 track per net above each row and one Metal4
track per net in a vertical bus on the left. ``make layout`` writes ``build/gds/preamp.gds`` and
``make plot`` writes ``doc/preamp_layout.png``. The block is 124.6 um wide and 1011.7 um tall
(126,100 um2).

.. image:: preamp_layout.png

The rows are placed as listed below, from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Capacitors
     - Ci as four 48.3 um units in a 2 x 2 array, since one MIM may cover at most 5625 um2,
       and CL as two 31.61 um units a side, cross-coupled (XCLp and XCLn on the diagonals)
   * - Bias
     - XMbias, XMfeed, XMrpn, the mirror load XMcml and XMcmo, and the start switch XMcz on the
       substrate
   * - Sinks
     - XMsinkp and XMsinkn as nine units each, then XMtrimp and XMtrimn as two units each,
       interleaved ABBA
   * - Loads
     - XRLp and XRLn as ten 2/105.2 um segments each, interleaved ABBA with a dummy segment at
       each end, and above them XRSp and XRSn as two 10/33 um segments each in the same pattern
   * - Input pair
     - four n-well rows, XMinp in the first and last (well on sp) and XMinn in the middle two
       (well on sn), so both centroids sit on the column's centre. Each row holds two units of
       ten 20/2 um fingers between two shorted dummy units
   * - Input short
     - XMsh in its own isolation box, with the p-well and the ring both on inn
   * - vdd well
     - XMtail as twenty units, XMpdio, XMref, XMcmt and XMrps
   * - cmt well
     - XMcma and XMcmb as two units each, interleaved
   * - Resistors
     - the remaining rhigh devices as straight segments of at most 106 um, with XRtrimp and
       XRtrimn, XRcml and XRcmo, and XRsinkp and XRsinkn interleaved

Every net keeps its own tracks. Two empty tracks are left on each side of inp and inn, and one on
each side of dp, out and mid, in every channel and on the bus. The power-up short is the outer
track of the bus, so it is at least three tracks from either input everywhere outside XMsh
itself.

1.2 Checks
~~~~~~~~~~

``signoff run signoff/preamp.toml -j 1`` runs the kit's KLayout DRC, Magic extraction and the
netgen match against ``cells/preamp.spice``, and simulates the extracted netlist at the five
corners. The schematic is unchanged, because netgen merges the series segments, the parallel MIM
units and the parallel MOS units, and drops the shorted dummies. The planted fault
``tests/faults/preamp_rln_on_dp.patch`` enters XRLn from dp instead of out in the device table,
and LVS reports the mismatch. Only capacitance is extracted. In the channel each of the 80 extracted input fingers
carries ngspice's gmin in a transient, which at the default 1e-12 S loaded the 1 Gohm electrodes,
so the channel's configuration sets gmin to 1e-15 (design notes 1.29).

The panoise testbench biases the preamplifier as in the channel (ipre from the V/R reference at
0.3535 V, short held low) with both inputs at the 1.3 V bath, and loads out with the SFCS
coupling capacitor and 40 fF of wire. It integrates the input-referred noise from 30 Hz to 2 kHz
and reads the gain and upper -3 dB edge from an AC sweep.

1.3 Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preamplifier's figures at each corner are listed below, from ``signoff run
signoff/preamp.toml -j 1`` (extracted) and ``signoff sim signoff/preamp.toml panoise --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` (schematic). The noise limit is 5 uV.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Vn schematic
     - Vn extracted
     - G schematic
     - G extracted
     - fH schematic
     - fH extracted
   * - tt
     - 2.242 uV
     - 2.243 uV
     - 29.88
     - 29.87
     - 52.1 kHz
     - 51.8 kHz
   * - ss_cold
     - 2.297 uV
     - 2.298 uV
     - 30.78
     - 30.77
     - 35.4 kHz
     - 35.2 kHz
   * - ss_hot
     - 2.483 uV
     - 2.484 uV
     - 29.11
     - 29.11
     - 41.8 kHz
     - 41.6 kHz
   * - ff_cold
     - 2.046 uV
     - 2.047 uV
     - 30.12
     - 30.10
     - 72.8 kHz
     - 72.2 kHz
   * - ff_hot
     - 2.221 uV
     - 2.222 uV
     - 28.39
     - 28.38
     - 86.1 kHz
     - 84.9 kHz

The noise and gain move by less than 0.1%. The upper edge falls by 0.5 to 1.3%, from the wiring
on the drains.

The extracted capacitance on the critical nodes is listed below, from the wirecap testbench of
the same run. The inputs are counted to every net but their own well, and the drains and mid to
every net.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Node
     - Extracted
     - Budget
   * - inp (less sp)
     - 42.9 fF
     - at most 50 fF
   * - inn (less sn)
     - 44.2 fF
     - at most 50 fF
   * - dp
     - 239 fF
     - short and balanced with out
   * - out
     - 220 fF
     - short and balanced with dp
   * - mid
     - 203 fF
     - short

About 32 fF of each input's figure is to its own drain (dp or out). Every input track is at least
three tracks from a drain track, so this coupling sits inside the pair devices, between the gate
fingers and the drain Metal1 stripes.

2 Follower and CS stage
-----------------------

2.1 Design
~~~~~~~~~~

The SFCS stage is drawn by ``layout/sfcs.py`` in the same form as the band-pass stage. The kit's
PCells are placed one at a time from a device table at the top of the script and joined by Metal2
stubs, one Metal3 track per net above each row and one Metal4 track per net in a vertical bus on
the left. ``make layout`` writes ``build/gds/sfcs.gds`` and ``make plot`` writes
``doc/sfcs_layout.png``. The stage is 99.3 um wide and 313.6 um tall (31,121 um2).

.. image:: sfcs_layout.png

The rows are placed as listed below, from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Resistors
     - every rhigh standing upright in one row: Rsfd, Rsnk, RS2 as five 1.6/119 um units with
       the replica XRS2r (the same unit) set among them, Rfd, Rfo and RL2 as four 2/111 um
       segments in series
   * - vdd well
     - the ics mirror XMpcd and XMpcr interleaved, and the folding mirror with XMfd and XMfo
       units interleaved
   * - Bias
     - the ics diode and mirror, and the isf sink with the two XMsnk units on either side of
       its diode XMsfd
   * - Cascode
     - five XMcas units with the replica cascode XMcasr in the middle
   * - CS
     - five XMcs units with the replica XMrep in the middle, each a 20/1 um unit of two fingers
   * - Coupling
     - the pseudo-resistor pair XMpr1 and XMpr2 in one n-well on VB
   * - Switch
     - the settle switch XMset in an isolation box whose p-well and ring are both on vb
   * - Capacitor
     - Cc as one 51.5 um cap_cmim, top plate (the model's series-resistor plate) on ``in``

The coupling node ``gate`` gets a free track on each side in every channel and on the bus. The
clamp line swings the full supply at every settle release, so it is kept apart from ``gate``. In
the switch row it takes the track nearest XMset, with the vb track between it and the gate track,
and it joins the bus at its inner edge. It therefore crosses neither the gate track nor the gate
bus line.

2.2 Checks
~~~~~~~~~~

``signoff run -j 2 signoff/sfcs.toml`` runs the kit's KLayout DRC, Magic extraction and the
netgen match against ``cells/sfcs.spice``, and simulates the extracted netlist at the five
corners. The run at commit cdb8405 ended SIGNOFF PASS (DRC, LVS, extraction, the THD row at every
corner and the planted fault). The planted fault ``tests/faults/sfcs_rep_on_cs_source.patch``
ends the replica's degeneration unit on the CS source, and LVS reports six rhigh devices against
seven and the replica source unmatched. Only capacitance is extracted, and the isolation box's
junctions are left out of the extracted netlist as in the band-pass stage.

2.3 Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage's figures from the same run are listed below beside those of
``signoff sim -j 2 signoff/sfcs.toml sfcsthd --schematic``. THD and gain come from the stage
alone with a 30 mVpp, 1 kHz input, the channel's bias currents and the first band-pass stage's
coupling capacitor as load, over ten periods after the clamp is released.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - THD, schematic
     - THD, extracted
     - Gain, schematic
     - Gain, extracted
   * - tt
     - 0.133%
     - 0.131%
     - 9.53
     - 9.43
   * - ss_cold
     - 0.135%
     - 0.134%
     - 9.72
     - 9.62
   * - ss_hot
     - 0.146%
     - 0.144%
     - 9.29
     - 9.20
   * - ff_cold
     - 0.114%
     - 0.113%
     - 9.62
     - 9.51
   * - ff_hot
     - 0.122%
     - 0.120%
     - 9.18
     - 9.08

The limit on THD is 1% at every corner. The gain falls by 1.0 to 1.2% because the wiring on
``gate`` divides the signal with Cc.

The extracted capacitance on the coupling node, from the wirecap bench of the same run, is listed
below against its budget.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Capacitance on ``gate``
     - Budget
     - Extracted
   * - to ``clamp``
     - at most 10 fF
     - 0.049 fF
   * - to ``vb``
     - none
     - 5.1 fF
   * - in all
     - small against Cc (4 pF)
     - 63.3 fF
   * - of which to vss
     - none
     - 44.5 fF

Most of the capacitance to vss is the Cc bottom plate facing the substrate, since the plate with
the model's series resistor must face ``in``.

Against Cc, the clamp line's full swing over 0.049 fF moves ``gate`` by about 0.04 mV at
release, or about 0.4 mV at the CS output. The channel's step and start-up times, with the drawn
blocks extracted, are listed below. They come from ``signoff sim signoff/channel.toml settle
--corner tt``, run once on the schematics and once on the netlists of ``make extracted`` at
commit cdb8405, and from ``signoff sim signoff/channel.toml startup --corner tt,ff_cold`` on the
same netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - Coupling-node step at release (``sf_coupling_step_mv``)
     - tt
     - -0.40 mV
     - -0.44 mV
   * - CS output settled from the ramp's start (``cs_out_us``, at most 100 us)
     - tt
     - not run
     - 61.6 us
   * - CS output settled from the ramp's start (``cs_out_us``, at most 100 us)
     - ff_cold
     - not run
     - 61.0 us

3 Band-pass stage
-----------------

3.1 Design
~~~~~~~~~~

The stage is drawn by ``layout/bandpass.py``, a klayout.db script that places the kit's PCells one
at a time from a device table at its top and joins them with straight metal on fixed tracks
(Metal2 stubs, one Metal3 track per net above each row, one Metal4 track per net in a vertical
bus). ``make layout`` writes ``build/gds/bandpass.gds`` and ``make plot`` writes
``doc/bandpass_layout.png`` from it. The stage is 104.2 um wide and 845.5 um tall (88,131 um2).

.. image:: bandpass_layout.png

The rows are placed as listed below, from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - RK
     - 60 straight rhigh segments of 0.5/98 um at a pitch of 1.4 um, joined at alternate ends
       on Metal1
   * - Bias
     - ifiltr, ilf and ihf mirrors on the substrate
   * - vdd well
     - follower sources, the VB replica diode, the Miller load with XML and XMO units
       interleaved, and the settle switch XSO
   * - Miller pair
     - XMX and XMY as ten units each of 9/10 um in five rows of four (XYYX and YXXY in turn),
       with a dummy and taps at both ends of every row
   * - Stacks
     - the 17 Rlf and 5 Rhf segments in one n-well on vin, the Rhf segments spread evenly among
       the Rlf segments, the follower and the x and y switches
   * - Gate followers
     - XNOL and XNOH, each in its own isolation box (deep n-well ring on vdd) with its p-well on
       its source
   * - Capacitors
     - Cc, Clf and Chf as twelve 1 pF cap_cmim units of 25.8 um in one column, with dummy
       strips on vss at both sides and a dummy row at each end
   * - Coupling
     - the pseudo-resistor pair and its settle switch in one n-well on VB, and the VB replica

Every pair row is a palindrome with two units of each device, so both centroids fall on the
centre of the pair array. The capacitor column holds, from the bottom up, Cc, Cc, Clf, Chf, Clf,
Clf, Clf, Clf, Chf, Clf, Cc and Cc. Each unit has a unit of its own group at the mirror position
about the middle of the column, so every group is point-symmetric about the array centre. Clf
and Chf, whose ratio sets the gain, take the inner rows at rms distances of 2.2 and 2.5 rows
from the centre. The script prints each group's centroid offset from the centre of its array,
read back from the drawn Activ and MIM shapes with the dummies included. The offsets of the
committed script are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Group
     - Units
     - Offset x
     - Offset y
   * - XMX
     - 10
     - 0.000 um
     - 0.000 um
   * - XMY
     - 10
     - 0.000 um
     - 0.000 um
   * - Cc
     - 4
     - 0.000 um
     - 0.000 um
   * - Clf
     - 6
     - 0.000 um
     - 0.000 um
   * - Chf
     - 2
     - 0.000 um
     - 0.000 um

The capacitor column is 42.2 um wide, so the stage width is still set by the device rows and
the bus. The column is 403.5 um tall against 124.1 um for the earlier two-column grid of 2 pF
units, and the pair array is 20.7 um shorter with five rows instead of six. The stage has grown
by 257.5 um in height, from 587.9 um to 845.5 um, which the channel floor plan must allow for.

Free tracks are left beside x, y and g on every channel and on the bus, so that the wiring on
the Miller inputs stays small.

3.2 Checks
~~~~~~~~~~

``signoff run signoff/bandpass.toml`` runs the kit's KLayout DRC, Magic extraction and the netgen
match against ``cells/bandpass.spice``, and simulates the extracted netlist at the five corners.
The dummy MOS units and the dummy capacitor strips have every terminal on their body or on vss,
so LVS drops them as shorted dummies. The planted fault ``tests/faults/bp_rhf_on_x.patch`` ends
the last Rhf segment on x instead of y, and LVS reports x and y unmatched. Only capacitance is
extracted. Magic gives no junction capacitance for the deep n-well boxes, so the extracted
netlist leaves out the p-well to deep n-well junctions of the two gate followers.

3.3 Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage's figures at tt are listed below. The schematic column comes from ``signoff sim
signoff/bandpass.toml bpband --corner tt --schematic`` and the same command for bpswing, and the
extracted column from ``signoff run signoff/bandpass.toml`` at commit e3bd2d3 (SIGNOFF PASS),
which ``signoff sim signoff/bandpass.toml bpband --corner tt`` repeats. G, fL and fH come from an
AC sweep of the stage alone with the next stage's coupling capacitor as load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Change
   * - Peak gain G
     - 0.9724
     - 0.9809
     - +0.9%
   * - Lower edge fL
     - 7.52 Hz
     - 7.37 Hz
     - -2.1%
   * - Upper edge fH
     - 10.19 kHz
     - 9.56 kHz
     - -6.2%
   * - THD at 1 Vpp, 1 kHz (bp_linear_1vpp, at most 1%)
     - 0.293%
     - 0.324%
     -
   * - Area
     -
     - 88,131 um2
     -

The wiring capacitance on the critical nodes is read from the extracted netlist by the wirecap
bench (x and y) and by ``measure.wirecap`` on the same netlist for g. No number is budgeted for
these nodes, so the earlier drawing is given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node
     - This drawing
     - Earlier drawing
     - Of which to vss
   * - x (Cx)
     - 287.6 fF
     - 244.5 fF
     - 180.7 fF
   * - y (Cy)
     - 219.7 fF
     - 205.5 fF
     - 141.6 fF
   * - g
     - 112.7 fF
     - not read
     - 60.4 fF

Cx adds to the Cx/Clf term of G and Cy adds to Chf, which is why the extracted G is higher and
fH lower than the schematic's. Cx has grown by 43 fF because x now reaches six units spread over
a column more than three times as tall. An extraction of the script with the dummy strips left
out gave 271.3 fF on x, 213.4 fF on y and 100.5 fF on g, so the strips add 16, 6 and 12 fF.
Cx is 4.8% of Clf.

The bp rows of the same run at every corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - THD at 1 Vpp
     - G
     - fL
     - fH
   * - tt
     - 0.324%
     - 0.981
     - 7.37 Hz
     - 9.56 kHz
   * - ss_cold
     - 0.354%
     - 0.978
     - 5.46 Hz
     - 9.25 kHz
   * - ss_hot
     - 0.472%
     - 0.976
     - 6.05 Hz
     - 7.92 kHz
   * - ff_cold
     - 0.239%
     - 0.986
     - 10.18 Hz
     - 11.24 kHz
   * - ff_hot
     - 0.448%
     - 0.983
     - 12.93 Hz
     - 9.57 kHz
