.. layout.rst - the drawn band-pass stage

Band-pass stage layout
======================

1 Design
--------

The stage is drawn by ``layout/bandpass.py``, a klayout.db script that places the kit's PCells one
at a time from a device table at its top and joins them with straight metal on fixed tracks
(Metal2 stubs, one Metal3 track per net above each row, one Metal4 track per net in a vertical
bus). ``make layout`` writes ``build/gds/bandpass.gds`` and ``make plot`` writes
``doc/bandpass_layout.png`` from it. The stage is 104 um wide and 588 um tall.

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
     - XMX and XMY in three columns of six rows with dummies; the two centroids differ by a
       ninth of a row
   * - Stacks
     - the 17 Rlf and 5 Rhf segments in one n-well on vin, the Rhf segments spread evenly among
       the Rlf segments, the follower and the x and y switches
   * - Gate followers
     - XNOL and XNOH, each in its own isolation box (deep n-well ring on vdd) with its p-well on
       its source
   * - Capacitors
     - Cc, Clf and Chf as 2 pF cap_cmim units in a two-column grid; the Clf and Chf centroids
       are a third of a column apart, since three units against one cannot share a centre
   * - Coupling
     - the pseudo-resistor pair and its settle switch in one n-well on VB, and the VB replica

Free tracks are left beside x, y and g on every channel and on the bus, so that the wiring on
the Miller inputs stays small.

2 Checks
--------

``signoff run signoff/bandpass.toml`` runs the kit's KLayout DRC, Magic extraction and the netgen
match against ``cells/bandpass.spice``, and simulates the extracted netlist at the five corners.
The planted fault ``tests/faults/bp_rhf_on_x.patch`` ends the last Rhf segment on x instead of y,
and LVS reports x and y unmatched. Only capacitance is extracted. Magic gives no junction
capacitance for the deep n-well boxes, so the extracted netlist leaves out the p-well to deep
n-well junctions of the two gate followers.

3 Extracted against schematic
-----------------------------

The stage's figures from the bpband and wirecap benches at tt are listed below, from
``signoff sim signoff/bandpass.toml bpband --corner tt`` with and without ``--schematic`` and
from the wirecap bench. G, fL and fH come from an AC sweep of the stage alone with the next
stage's coupling capacitor as load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Change
   * - Peak gain G
     - 0.972
     - 0.982
     - +1.0%
   * - Lower edge fL
     - 7.52 Hz
     - 7.49 Hz
     - -0.4%
   * - Upper edge fH
     - 10.2 kHz
     - 9.57 kHz
     - -6.1%
   * - Wiring on x (Cx)
     - none
     - 244.5 fF
     -
   * - Wiring on y (Cy)
     - none
     - 205.5 fF
     -
   * - Area
     -
     - 61,272 um2
     -

Cx adds to the Cx/Clf term of G, so the gain rises by about 1%. Cy adds to Chf, so fH falls by
about a tenth of Cy/Chf plus the wiring on the Rhf segments. About 40 fF of Cx is the Clf bottom
plates facing the substrate, since Clf's plate with the model's series resistor faces the output.
