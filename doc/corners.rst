.. corners.rst - the channel at the crossings of its ranges

Corners and crossings
=====================

1 Corners
---------

CI runs every bench at the five corners of the specification's lock (tt, ss and ff at cold and
hot, each with the passives that make it worse). The ranges also allow four crossings that no
CI corner holds. ``make crossings`` runs each block's shortest bench once at each of them,
outside CI, with the band-pass stage extracted from ``build/gds/bandpass.gds``. Its corners are
defined in ``benches/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 10 14 28

   * - Crossing
     - Transistors
     - vdd
     - Temp
     - Passives
     - Purpose
   * - ss_hivdd_cold
     - ss
     - 3.6 V
     - 0 C
     - wcs
     - slow process at the high supply, cold
   * - ff_lovdd_hot
     - ff
     - 3.0 V
     - 70 C
     - bcs
     - fast process at the low supply, hot
   * - ss_fastpass
     - ss
     - 3.0 V
     - 70 C
     - bcs
     - slow transistors with fast passives
   * - ff_slowpass
     - ff
     - 3.6 V
     - 0 C
     - wcs
     - fast transistors with slow passives

2 Results
---------

The table below holds every row of the benches that were run, from one ``make crossings`` run of
commit 6df463a on 2026-12-23 (power, bpswing, tuning, stability, noise, psrr, startup, settle
and gain, each at the four crossings). The range is the least and greatest value over the four.

.. list-table::
   :header-rows: 1
   :widths: 30 26 16 28

   * - Row
     - Range at the crossings
     - Limit
     - Result
   * - power
     - 0.462 to 0.664 mW
     - at most 1 mW
     - met
   * - gain_500hz
     - 59.53 to 61.15 dB
     - 58 to 62 dB
     - met
   * - gain_30hz
     - -1.37 to -0.25 dB
     - within 3 dB
     - met
   * - gain_2khz
     - -0.39 to -0.35 dB
     - within 3 dB
     - met
   * - noise
     - 2.37 to 2.56 uV
     - at most 5 uV
     - met (3 uV stretch also met)
   * - stability_bp
     - 82.5 to 84.3 deg
     - at least 45 deg
     - met
   * - stability_cm
     - 50.3 to 54.2 deg
     - at least 45 deg
     - met
   * - psrr_1khz
     - 69.5 to 73.0 dB
     - at least 60 dB
     - met
   * - psrr_100hz
     - 57.8 to 67.1 dB
     - at least 50 dB
     - met
   * - settle_recovery
     - 2 ms
     - at most 10 ms
     - met
   * - bp_tuning_low
     - 2.66 to 3.18 Mohm
     - at most 5 Mohm
     - met
   * - bp_tuning_high
     - 38.4 to 47.0 Mohm
     - at least 20 Mohm
     - met
   * - startup
     - withdrawn: this run predates the input short
     - at most 100 us
     - missed at ss_hivdd_cold (section 3)
   * - band-pass THD at 1 Vpp (bpswing, no row in this configuration)
     - 0.33 to 0.47 %
     - 1 % in the stage's own configuration
     - met

The least saturation margins printed by bpswing are 0.26 V (the output source at
ff_slowpass) and 0.30 V (the load at ff_slowpass), and the least gate-line voltage is 0.32 V at
ss_fastpass.

3 Misses
--------

Start-up is met at the five CI corners, and misses its row at ss_hivdd_cold. That was seen in a
start-up run at ss_hivdd_cold with the shipped sequencer co-simulated, the supplies ramped from
zero, the first frame strobe four slots after the reset release and the bench's electrodes with
no offset; it is not a run of ``make crossings``, and no figure from it is given here. There the
release of ``settle`` moves the first band-pass stage's follower gate, the stage's output
follows it, and the column settles tens of microseconds after the release, too late for the
row. The start-up results of the other crossings come from the run of section 2, which
predates the input short, and are withdrawn. The miss is listed in the pending list with this
cause; no crossing is added as a CI corner. No other row was missed at a crossing in the run of
section 2.
