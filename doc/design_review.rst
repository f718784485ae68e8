.. design_review.rst - findings on the channel plan and where they are covered

Design review
=============

1 Scope
-------

The plan was broken by hand calculation before any circuit was drawn, and a second reading of
the plan and the specification added three cases (R1 to R3). The revision after the first whole
channel (settle, supply rejection, isolated p-wells) was read once more in the same way, which
added DR16 to DR20, and the runs of the landed channel at tt added the repairs S1 to S7. The
power-up input short and the one-frame settle that met the start-up row were broken in the same
way, in a reading kept apart from their design, which added RV1 to RV3. The plan for the drawn
channel and the column was read once more in the same way, which added DR21 to DR25. Each finding that held is listed
below with the failing case, its severity, the fix taken into the circuit and the bench or run
that shows it. No requirement was eased for any of them.

2 Findings
----------

The table below lists every finding. "Bench" names a deck in ``benches/``; its rows run at the
five corners of the specification unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - G = 0.8 with fL of 8 to 15 Hz and fH of 4 to 6 kHz needs fH/fL = (1 + Kvd)/(1 - G) of
       about 1000 to 2000, which no stage can give; the stated channel edges were also wrong.
     - blocker
     - fH near 6 kHz a stage and fL = fH (1 - G)/(1 + Kvd), near 4 Hz; channel edges near
       6 Hz and 3.9 kHz. With Kvd now near 180 for offset (DR11) fL is about 8 Hz and the
       channel's lower edge 12.6 Hz at tt.
     - gain bench (flat_30hz_db, flat_2khz_db); mismatch bench (f_low_hz)
   * - DR2
     - Pseudo-resistors in weak inversion conduct exponentially in VDS; 22 mV across Rhf gives
       about 8% HD2 in the first stage.
     - blocker
     - Rlf and Rhf in strong inversion with an overdrive of at least 0.4 V; sigma(R)/R is then
       sigma(Vt)/Vov.
     - thd bench (thd_pct, least pseudo-resistor overdrive)
   * - DR3
     - With fixed bias currents 1/gm does not track rhigh, and the gain spreads 7 dB over
       corners against a 4 dB window.
     - blocker
     - ipre, ics and iout are V/R of a kit rhigh in the benches, as the column's generator
       gives them; gm share at most 25% in PA and CS and 10% in OA.
     - gain bench, each stage's gain at every corner
   * - DR4
     - The gain split counted one follower where the chain has five, so the typical gain was
       58 dB or less.
     - blocker
     - Every follower and divider is in the budget; OA pair gain raised to 7.7.
     - gain bench, each stage's gain
   * - DR5
     - A self-biased PA load leaves the low drain 80 mV out of saturation under offset at
       ff_hot.
     - blocker
     - Common-mode loop holding the load midpoint at 1.15 V with degenerated NMOS sinks.
     - offset bench (drop_pct and the least PA saturation margin) at +-10 mV
   * - DR6
     - The PA common-mode loop had 15 to 24 deg of margin and no row looked at it.
     - major
     - Capacitors across the load halves; row stability_cm on every common-mode loop.
     - stability bench (cm_pm_deg)
   * - DR7
     - The PA sinks' gate noise dominated the channel noise (3.9 to 5.6 uV).
     - major
     - Sinks degenerated to gm Rn of about 3; input pair of at least 2 x 800 um^2.
     - noise bench, contributions by block
   * - DR8
     - The band-pass gain formula left out the amplifier's input capacitance, putting the
       channel 2 to 3.6 dB high.
     - major
     - Cx and Cy in the formula and kept small; pair body on its common source. Clf and Chf
       were later turned so that the model's series resistor faces the driven side (design
       notes, section 1.2), which puts Clf's bottom plate on x; the drawn stage must count it
       in Cx.
     - gain bench (bp1_gain, bp2_gain); schematic against extracted once drawn (pending)
   * - DR9
     - The Miller loop has two unity crossings, the record bench never saw a neighbour on the
       column, and an offset step inside a transient saturates the CS for seconds.
     - minor
     - Margin read at the upper falling crossing with the real load; neighbour 0.5 V below the
       OA output level in the other 64 slots; offset as a second operating point.
     - stability, record and offset benches
   * - DR10
     - After power-up or an offset step the coupling nodes take tens of seconds, and every
       bench starts from an operating point.
     - major
     - A power-up bench from 0 V without an operating point; the model carries the recovery
       (pending).
     - powerup bench (no row)
   * - DR11
     - The mismatch allocation was looser than the kit's matching data allow.
     - minor
     - rhigh of a gain ratio at least 600 um^2; Miller input devices at least 900 um^2; Miller
       load of 2700 um^2 a side with a resistor that sets Kvd near 180 (design notes,
       section 1.13).
     - mismatch bench, 30 fixed seeds at tt
   * - DR12
     - ngspice's default gmin exceeds the conductance of the pseudo-resistors and could set
       the coupling pole.
     - check
     - One run of the gain and powerup benches with gmin of 1e-15 S.
     - design notes, gmin run
   * - DR13
     - A CS stage built as half of a tail-fed pair needs 2.9 V.
     - minor
     - One degenerated leg with its bias from a replica.
     - gain and thd benches at ss_cold
   * - DR14
     - The power lines added to 195 uA, not 215 uA.
     - minor
     - Corrected.
     - power bench
   * - DR15
     - Simulating the 1.3 MHz slot clock with a transistor sequencer costs too much CPU time.
     - minor
     - The record bench drives this channel's select and one neighbour's from the sequencer,
       which runs in Icarus through d_cosim with its clock made inside the Verilog.
     - record bench run time in the closing note
   * - R1
     - A PMOS Miller pair with its inputs at the follower output (1.9 V or more) has no room
       for its tail at ss_cold and 3.0 V once 0.25 to 0.5 V of signal is added.
     - major
     - NMOS input pair with a PMOS load, whose input range covers 1.4 to 2.4 V at 3.0 V.
     - bpswing bench, row bp_linear_1vpp of the drawn stage's configuration, at every corner
   * - R2
     - A fixed pseudo-resistor stack tunes as 1/Vov, so the promised 1 to 50 Mohm range is
       about 1.75:1 within the headroom, and no row sweeps the band currents.
     - major
     - Stacks sized for 2.9 Mohm at four times the default band current and 42 Mohm at a
       quarter of it, in moderate inversion; the default keeps an overdrive of 0.5 V.
     - tuning bench (rows bp_tuning_low and bp_tuning_high of the project's configuration)
   * - R3
     - A start-up bench that compares with the values at 2 ms passes a common-mode loop that
       latched at a rail.
     - major
     - Settling judged against the operating point. The coupling capacitors are no longer
       preset, because settle now holds every coupling node through the ramp.
     - startup bench (settle_us, and one started flag for each watched signal)
   * - DR16
     - Settle clamped x but left y free, so y lagged vin through Rhf Chf at release and Clf
       stored the error for (1 + Kvd) Rlf Clf, about 25 ms.
     - blocker
     - x and y are both switched to vin and released together, and a fourth switch (XSO)
       shorts RK while settling, so the Miller output rests at the load's diode level within
       a microsecond instead of charging Clf through RK.
     - settle bench: settle_recovery row at every corner, the step at each band-pass output
       and the charge on each Miller input
   * - DR17
     - 5% windows on the start-up nodes fail a good channel and pass a clipped one.
     - major
     - Absolute windows on the CS output, both band-pass outputs (10 mV) and the column
       (20 mV) beside 5% on supply current and the common-mode loops.
     - startup bench; the case ``tests/cases/startup_clipped.dat`` of a clipped stage reads as
       not settled
   * - DR18
     - The isolated p-well gate drive needs an extraction path that the kit may not give.
     - major
     - Checked first: LVS matches an sg13_hv_nmos whose body is its own p-well inside the
       kit's isolation box drawn without its device, and fails without the box (ports shorted
       to the substrate). The gate followers keep their isolated p-wells. The Miller pair's
       body went to vss for headroom (S4), and Cx and Cy are printed from the extraction.
     - layout LVS (``signoff/bandpass.toml``); tuning bench at 0.25 to 4 times the band
       current; wirecap bench (bp_cx, bp_cy)
   * - DR19
     - A 60 dB rejection row at 100 Hz fails even with the CS fixed, because the band-pass
       stages pass the ripple on the load's diode node.
     - major
     - Budget by stage at 100 Hz (PA 70, SFCS 80, BP1 59, BP2 57, OA 75 dB), rows of at least
       60 dB at 1 kHz and 50 dB at 100 Hz.
     - psrr bench at both frequencies and every corner, each stage's share printed
   * - DR20
     - The injection budget of 1 mV was placed on x, a virtual ground.
     - minor
     - Charge on x budgeted at 26 fC and printed, with the step at each band-pass output.
     - settle bench (bp1_charge_fc, bp2_charge_fc, bp1_step_mv, bp2_step_mv)
   * - S1
     - The channel is blind for seconds after power-up or an electrode-offset step (startup
       990 us at tt; 20 dB down 10 ms after a 10 mV step).
     - blocker
     - ``settle`` port, one level shifter a channel (``settledrv``), switches on every
       coupling node and on x, y and RK of each band-pass stage.
     - startup, settle and powerup benches
   * - S2
     - 10 mV of ripple on vdd at 1 kHz gave 29 dB referred to the input, because the CS leg
       hung from vdd while its input was referred to vss.
     - blocker
     - NMOS CS with RS2 on vss, folded through a cascoded PMOS mirror onto RL2 on vss; the
       follower in front of it was dropped.
     - psrr bench (psrr_1khz, psrr_100hz)
   * - S3
     - At ff_cold most transients fell back to ngspice's transient operating point.
     - major
     - Cause: gmin stepping parked each band-pass coupling node far below VB, and the
       saturated pseudo-resistor gave the last Newton step no slope back. The SFCS coupling
       node now sits on two antiparallel diodes, each transient starts with a 10 us settle
       pulse, and the transient and stability benches use KLU. No gmin or rshunt is used.
       Two of thirty mismatch seeds still find no operating point (pending).
     - every transient bench at ff_cold; the measurements refuse a transient-op fallback
   * - S4
     - The band-pass stage reached 1.02% (ss_cold) and 1.31% (ss_hot) THD at 1 Vpp.
     - major
     - Cause: the drop across Rhf at 1 kHz against its overdrive, the gate sinks in triode at
       the vin trough and the y-side input device in triode at the vin peak. One Chf unit
       halves the drop, the pair's body on vss lifts its Vgs, the gate sinks are wide. The
       output amplifier's load was cut to keep 60 dB.
     - bpswing bench (bp_linear_1vpp of the drawn stage; least drain-source voltages printed)
   * - S5
     - Zero-valued loop-break sources sat inside the preamplifier and the output amplifier.
     - minor
     - Removed. The stability bench switches the steered sinks off (mult 1e-9) and drives
       copies through its own probe, and cancels each Clf with a negative copy in AC, so it
       names nets only.
     - stability bench
   * - S6
     - At +20 mV the preamplifier's gain fell by 36% at tt, and no figure showed where the
       drop reaches 5%.
     - minor
     - Printed for each polarity and corner, without a limit.
     - offtol bench (offset_pos_mv, offset_neg_mv)
   * - S7
     - The recording electrode is kicked by about 40 mV at power-up by the input pair's gate
       charge (160 pF on the recording side against 1.6 nF on the reference), which decays
       with Rct Cdl (0.16 s).
     - major
     - The sequencer's ``inshort`` joins the inputs from reset only, never on a request, so
       the kick is common (below 0.02 mV). See RV1 for what it stores.
     - startup bench (electrode_kick_mv)
   * - RV1
     - With a 10 mV electrode offset the power-up input short stores the offset on the
       double layers (9.1 mV on the recording side), and it returns over 0.16 s after
       release. At tt with -10 mV (the startup deck with the offset set, run outside CI) the
       column leaves its 20 mV window about 0.4 ms after the ramp (58.6 mV off at 1 ms), and
       the CS output stays out of its window for 37 to 50 s.
     - major
     - Not removable at power-up, because without the short the 41 mV kick returns over the
       same 0.16 s. The datasheet states the procedure: one ``request`` about 1 s after
       reset, which the settle bench shows recovers a 10 mV step within 2 ms. The startup
       row is judged, like every row but the offset rows, with no electrode offset.
     - powerup bench (coupling nodes 20 ms after a cold start at +10 and -10 mV), run
       outside CI because no row uses it
   * - RV2
     - The integrator start copy differs from the loop's balance by 1.1 to 4.0 mV over the
       corners and by 11.7 mV (one sigma) under mismatch. The common-mode loop's slow tail
       (4.3 us) leaves the PA output moving by about 1.6 mV when settle releases, so in two
       of twenty seeds the CS output stays 14 to 17 mV off for seconds.
     - minor
     - None. The CS keeps about 1 V of headroom and the offset is not signal. A faster
       common-mode tail would let the row hold under mismatch as well.
     - not covered by a CI bench (start-up is not a mismatch row)
   * - RV3
     - The datasheet still described twelve frames, the missed row and a 0.23 s warm-up.
     - minor
     - Rewritten from the clean-clone run.
     - datasheet sections 1 and 7
   * - DR21
     - About one record run in two stopped with a timestep too small at a select edge and was
       rerun with another d_cosim output delay; with dearer extracted blocks that gamble
       fails CI by chance and breaks the run-time budget.
     - blocker
     - The sequencer runs in Icarus before the deck and its outputs drive the deck through
       PWL sources, so the analog solver sees no event-driven device. The rerun loop is gone
       (design notes 1.27). Every bench prints its CPU time (``cpu_s``).
     - record bench, one run a corner; ``cpu_s`` of every bench in the CI log
   * - DR22
     - The model's power-up record cannot fail: no input-short pin, no gate-charge kick, and
       one hand-set voltage scale for three pseudo-resistor structures.
     - major
     - Taken by the issue "A power-up that needs nothing from the array, on a model that can
       tell".
     - not yet covered
   * - DR23
     - A second follower of the same kind has no headroom at 3.0 V, and an NMOS follower
       swings below vss.
     - major
     - Taken by the issue "Column crosstalk closed, and the output amplifier and column
       switch drawn".
     - not yet covered
   * - DR24
     - A -60 dB crosstalk row is below the simulator's tolerance at reltol 1e-3.
     - major
     - Taken by the issue "Column crosstalk closed, and the output amplifier and column
       switch drawn".
     - not yet covered
   * - DR25
     - Nine pair units a device cannot share a centre, and 2 pF capacitor units in groups of
       2, 3 and 1 cannot be centred within 120 um.
     - major
     - Pair at ten units a device in palindromic rows. Cc, Clf and Chf as 4, 6 and 2 units of
       1 pF in one column, each group point-symmetric about the centre, between dummy strips.
       The stage is 104.2 um wide.
     - bandpass configuration (DRC, LVS, bp_linear_1vpp); centroid offsets printed by
       ``layout/bandpass.py``, zero for every group (layout note section 3.1)
   * - DR26
     - Start-up figures assumed a frame strobe started at the reset release; the
       corners note kept a start-up miss from before the input short.
     - major
     - Condition stated in datasheet and README; ss_hivdd_cold start-up miss stated and listed.
     - the pending list
