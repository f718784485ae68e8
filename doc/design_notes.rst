.. design_notes.rst - design failures met while designing the channel

Design notes
============

1 Design failures
-----------------

Each failure met while designing the first cut is listed below with its cause and the fix
taken. Block figures come from block testbenches run outside CI at the corner named; channel
figures come from ``signoff sim signoff/channel.toml BENCH --corner CORNER``.

1.1 Operating point fell back to a transient (channel, tt)
    The first whole-channel operating point reported a singular matrix inside the PA
    common-mode amplifier, failed gmin and source stepping, and ngspice went on with a
    transient operating point that left the coupling nodes and both band-pass amplifiers near
    the rails. Every block was then benched alone, with the rule that its operating point
    converges without that fallback before it joins the channel.

1.2 Series resistor of cap_cmim on a high-impedance node (SFCS, band-pass, tt and cold)
    The kit's cap_cmim puts 55 mohm in series with its PLUS terminal. On the SFCS coupling
    node, held only by teraohms, that resistor leaves a pivot of about 1e-14 S after
    elimination and the operating point fails. The same happened with Clf on x and Chf on y
    in the band-pass stage. PLUS now faces the driven node in every coupling, Clf and Chf
    capacitor. The bottom plate of Clf is therefore on x, which adds to Cx once drawn.

1.3 Zero-valued probe in the Miller loop (band-pass, ff_cold)
    A 0 V source between the Miller output and Clf, kept for the stability bench, was enough
    to stop the operating point at ff_cold. The probe was moved out of the cell. The stability
    bench switches the stage's own Clf off and closes the loop through an identical copy and
    its own probe.

1.4 Operating point at the cold corners (channel, ss_cold and ff_cold)
    With a reltol of 1e-4 the channel's operating point failed at both cold corners, where
    the plain pseudo-resistors reach tens of teraohms and the coupling nodes cannot meet the
    voltage tolerance. The channel is simulated at ngspice's default reltol of 1e-3, which
    converges at all five corners and at the crossings tried (tt 3.0 V 0 C, ss 3.6 V 0 C,
    ff 3.0 V 70 C, tt 3.6 V 70 C). A regulated pseudo-resistor of about 20 Gohm was tried
    instead and made convergence worse, because its current saturates away from zero VDS.

1.5 Coupling node of the output amplifier
    Every MOS pseudo-resistor to a raised VB stopped the output amplifier's operating point.
    Its coupling node now rests at vss on two antiparallel NMOS diodes, which is also the
    simulator's starting guess, and the follower makes the level with an rhigh shift of
    0.6 V in its source.

1.6 PA common-mode noise (PA, tt)
    A common-mode loop with a diode-coupled trim left the drains' common-mode impedance near
    170 kohm, and tail and mirror noise reached the single-ended output, 6.7 uV in all. The
    error amplifier now integrates on Ci below an Rz zero, which gives about 50 dB of loop
    gain at 2 kHz. The PA and SFCS noise fell to 2.26 uV.

1.7 PA common-mode phase margin (channel, tt and ff_hot)
    In the channel the PA loop had 44.7 deg at tt, below the block bench's figure, which had
    taken the current injection with the wrong sign. The non-dominant pole sits at the RL
    midpoint, loaded by the error amplifier's gates. CL was raised from 1.2 to 3 pF, Ci from
    12 to 20 pF and the trim degeneration doubled, giving 53 to 58 deg at tt, ss_cold and
    ff_hot.

1.8 OA common-mode loop and linearity (OA, tt)
    The OA loop had 25 deg because its crossing sat at 2.3 MHz next to the mirror pole; 2 pF
    from the RL midpoint to vss, which loads only the common mode, gives 64 to 70 deg. THD at
    0.5 V peak was 0.32% because the sinks' output resistance loaded RL/2; longer, wider sinks
    with 0.2 V of degeneration give 0.17%.

1.9 Gain above the plan (channel, tt)
    The first integrated gain was 61.25 dB, because the followers give 0.97 to 1.0 instead of
    0.95. The OA load halves were cut from 788 to 697 um, and the channel reads 60.27 dB.

1.10 Band-pass stage sizes (band-pass, tt)
    Segment resistance came out three times below the hand estimate, because a sweep's gate
    voltage was taken for Vsg; the segments are now 0.35/10 um, 5 for Rhf and 17 for Rlf.
    Kvd was 650 to 1200 with a 20 um long load, so the load is now 0.8 um long. The Miller
    pair sat at its saturation edge at ff_hot until it was lengthened to 90/10 um.

1.11 Inputs started at the wrong level in the start-up bench (bench, tt)
    A nodeset of the electrode inputs at the bath potential, added so that the operating point
    finds the PA at ff_cold, was taken by ngspice as the inputs' initial state under uic. The
    double-layer capacitors then started charged and lifted both inputs to 2.6 V, which cut the
    PA pair off for the whole record. The nodeset moved to ``benches/opstart.spice``, which only
    the benches that start from an operating point include.

1.12 Operating point of the transient at ff_cold (channel)
    At ff_cold the DC operating point converges by source stepping, but the operating point that
    a transient computes for itself does not, and ngspice falls back to a transient op that
    leaves the coupling nodes unsettled. In trials on a copy of the gain deck, starting guesses
    typed in from the DC solution, or on the inputs alone, let the transient converge; on the
    thd and record decks the input guesses did not, and guesses passed through parameters after
    a first operating point did not reach the transient at all. The corner stays open in
    ``signoff/pending``.

1.13 Miller amplifier offset under mismatch (channel, 30 seeds at tt)
    The first whole sign-off run gave a gain spread of 11.3% against 2%. The Miller
    amplifier's load was two 8/0.8 um devices, whose offset of a few millivolts Kvd of about
    450 turned into hundreds of millivolts at the output. Over twelve seeds of the stage alone
    the output sat from 0.49 V below to 0.65 V above vin, some seeds saturated it, and the
    lower cut-off of those channels rose to 70 to 80 Hz. The load is now three 90/10 um devices
    in series on each side, in moderate inversion, and a 16 Mohm rhigh from the output to the
    diode node sets Kvd near 180. The output now stays within 0.11 V of vin over eight seeds,
    and a 30-seed channel run at tt gives 0.58% gain spread and 1.2% lower cut-off spread. The
    channel's lower edge moved from about 5 Hz to 12.6 Hz, and 30 Hz is 0.58 dB down at tt. A
    tail of 8 uA with half the resistor was tried first and lost its swing at the Miller
    output (4.1% THD at 1 Vpp), and doubling Rlf instead left two of thirty seeds without an
    operating point.

1.14 Band-pass distortion at 1 Vpp (band-pass, ss_hot and ss_cold)
    The stage gave 1.31% THD at ss_hot. In a scratch copy of the bpswing deck the follower
    output vin carried 0.2% while y, behind Rhf, carried 1.3%, so the distortion came from Rhf
    itself: at 1 kHz about a sixth of vin falls across Rhf, and a triode device's resistance
    moves with its own drop against its overdrive. At ss_hot the gate sinks were also in triode
    at the vin trough (margin -82 mV), and the y-side input device sat 50 mV into triode at the
    vin peak at tt. One Chf unit instead of two halves the drop across Rhf, the pair's body on
    vss lifts its Vgs near 0.9 V, and gate sinks of 20/5 um (diodes scaled the same way) keep
    0.18 V of margin. The first try at wider sinks widened the sinks alone, which mirrored
    eight times the band current; the diodes must scale with them. The stage then gave 0.31 to
    0.45% at the five corners, and the output amplifier's load was cut from 697 to 471 um to
    bring the channel back to 60.5 dB at tt.

1.15 Settle switches listed twice (band-pass, LVS)
    Two branches added the same three switches to the stage in different places, and the
    merge kept both copies. LVS reported the switches at twice their width in the schematic.
    The bare copy was removed.

1.16 Slow band-pass outputs while clamped (channel, tt and ss_cold)
    With x and y on vin the Miller amplifier is open loop, and its output charged Clf and the
    next coupling capacitor through RK/2, 65 to 130 us. Release had to wait ten frames. XSO
    now shorts RK while settling, so both load halves are diodes and the output sits at its
    rest level within a microsecond.

1.17 Electrode kick at power-up (channel, tt)
    Starting the start-up bench from an operating point with both supplies at 0 V, instead of
    from uic, showed the input pair's gate charge kicking the recording electrode by 41 mV,
    which decays with Rct Cdl (0.16 s) and holds the preamplifier's common-mode drive 5% off.
    A settle switch across the inputs made the kick common (0.005 mV differential) and let the
    loop settle in 36 us, but it also stored the electrode's half-cell offset on Cdl through
    Rsol in microseconds, so after every settle pulse the offset came back over 0.16 s and
    moved the preamplifier output by 0.3 V. The switch was removed and the startup row stays
    pending (section 3).

1.18 Preamplifier common-mode slew at power-up (channel, tt)
    After the ramp the preamplifier's drains swung from 2.7 V to 0.7 V and back, because the
    error amplifier slews Ci of 20 pF from 0 V, and its output was still 3.7 mV off when settle
    released at 60 us, which the SFCS coupling node stored as 32 mV at the CS output. Ci of
    14 pF with Rz of 286 kohm (same zero) settles within 0.1 mV by 50 us and keeps 50 to 54 deg
    of phase margin. 10 pF with 400 kohm settled faster but left 41 to 45 deg.

1.19 CS stage referred to vdd (SFCS, tt)
    The PMOS CS took its source from vdd and its input from the vss-referred PA output, so
    supply ripple reached the column at 29 dB referred to the input. The CS is now an NMOS
    device with RS2 on vss, folded through a cascoded, degenerated PMOS mirror onto RL2 on
    vss. The PMOS follower in front of it could not drive a gate that sits 0.85 V above vss
    and was dropped. With the PMOS-era sizes body effect cut the stage's gain to 7.2, so RS2
    and RL2 were sized for RL2/(n RS2 + 1/gm). The mirror diode follows vdd and the CS drain's
    overlap put 0.8% of the ripple on the coupling node until the cascode went in. A
    degeneration loop gain of 3.3 left 0.33% HD2, so isf now sinks 4 uA from the output and
    RL2 and RS2 are larger, for a loop gain near 6.

1.20 Operating point at ff_cold (channel)
    Direct Newton fails at ff_cold, and gmin stepping then parked each band-pass coupling
    node, whose series pseudo-resistor conducts less than the last 1 pS of gmin, far below VB.
    The saturated pseudo-resistor gave the final Newton step no slope back, and the singular
    matrix on the RK chain followed from that. Nodesets act only in the first Newton phase and
    did not help. With the SFCS coupling node on two antiparallel diodes and the revised
    band-pass stage, every bench found its operating point at ff_cold in the clean-clone run.
    Each transient starts with a settle pulse of 10 us from the fixture, which puts every
    coupling node on its bias before the record. ngspice takes a source's dc value for a
    transient's own operating point, so settle is released there, as in every DC analysis.

1.21 Layout slips caught by LVS and DRC (band-pass)
    The first drawing gave each finger the height w/units instead of w/ng. Lone via pads on
    Metal3 and Metal4 were below minimum area. Magic draws a p-well only around diffusion, so
    inside an isolation box two devices more than about 1.1 um apart became two p-well nets;
    the gap in a row is kept at 1.0 um and every row has its own tap.

1.22 Solver and run time with the extracted stage (channel)
    The extracted stage carries 787 wiring capacitors, and with the sparse solver a transient
    step of the channel cost eleven times more than with the schematic (psrr 7.5 min at tt).
    KLU gave the same waveforms within 5 uV and ran five times faster, so the transient
    benches and the stability bench use it; .noise does not, because KLU breaks it. The
    stability bench found no operating point at ss_cold with the sparse solver and does with
    KLU. The mismatch bench found none for two of thirty seeds with KLU (23 and 30) and for
    two others with the sparse solver (6 and 29), and one seed stalled its timestep at the
    fixture's 5 ns settle release, so the mismatch bench runs without that pulse. Note 1.23
    gives the fix.

1.23 Mismatch samples without an operating point (channel, 30 seeds at tt)
    Two of thirty samples found no operating point with the channel released, on KLU, on
    the sparse solver with default stepping and with ten gmin steps (three attempts, each in
    a ``signoff sim`` of the mismatch bench at tt), and fell back to a transient op, which the
    measurement refuses. The released channel's coupling nodes hang on teraohm
    pseudo-resistors, so its operating point is ill-conditioned, while the point with settle
    held is not. Fix: the mismatch bench is a command bench (``measure/mismatch.py``) that
    solves each sample with settle held (KLU), starts the released operating point from
    nodesets on every node of it (sparse), and starts the AC sweep and the KLU transient from
    the released point. The circuit is unchanged and no gmin or shunt is added. All thirty
    samples then had a true operating point, in 15 to 67 s each instead of about 130 s; the
    bench also fails a sample whose AC and transient gains at 500 Hz differ by more than 2%.
    The held and released points differ by up to 110 mV on the band-pass outputs (sample 1),
    so the nodesets only start the released solution.

1.24 Model fits at ss_cold and ff_hot (model bench, clean-clone run of c0abdeb)
    The model bench stopped at ss_cold (the second coupling stage) and ff_hot (the second
    band-pass stage) with a fit error of 0.116 and 0.091 against its 0.05 bound. Each stage's
    response was read down to a hundredth of its peak, where the path through the shared
    bias lines already bends it (a notch near 2.5 mHz at ff_cold, a minimum near 0.4 Hz at
    ff_hot). Fix: the fit reads each response down to three tenths of its peak. Refitted on
    that run's AC tables, every stage at every corner is within 0.019, and the fitted
    band-pass poles moved by less than 0.1%.

1.25 Record bench with the sequencer in d_cosim (record bench, tt, then all corners)
    The first d_cosim record took the slot clock and the frame strobe from SPICE pulse sources
    through an adc_bridge. Each of the 65 slots a frame then put four breakpoints into the
    analog run, and the record took 870 to 1200 s of CPU a corner against about 200 s for
    the same record from pulse sources, so it ran at tt alone. A digital clock (d_osc) halved
    the steps, but Icarus reported time running backwards. Fix: the clock and the strobe are
    made by Verilog delays in the wrapper, and SPICE sends only reset and request. With the
    default output delay of 1 ns, d_cosim cut the analog step back to each select change that
    Icarus had already passed, ngspice at times landed short of it, and Icarus again saw time
    reversed (23 times in 1.4 ms at tt). With a delay above the longest step (200 ns) d_cosim
    sends each change at once, counted from the Verilog time, so every edge lags the clock by
    the same delay. At 500 ns the run stopped at 2.56 ms with a timestep too small at the end
    of a select edge, in the 51st frame only. At 400 ns and 1 us the run went through, and
    1 us was taken, which ran the five corners in 174 to 187 s of CPU each. After the input
    short went in, the 1 us run at tt stopped the same way at 2.607 ms, and with a 100 ns
    longest step at 1.106 ms, each time with a timestep of one rounding unit. ngspice's
    transient loop takes a rejected step back by subtracting it from the time, which can
    leave the time one rounding unit short of a pending event, and the event then forces
    a step of that size. This reading of the loop was not confirmed by a debug build. The
    same deck at tt ran through with a delay of 1.1 us and with 4 ns edges. Fix: the delay
    is 1.1 us, and the record bench is a command (``measure/record_run.py``) that runs the
    deck and, if ngspice stops it with a timestep too small, runs it again with a delay of
    1.2 us and then 1.3 us, and prints how many runs it took. Any other failure, or three
    stopped runs, then failed the bench. The clean-clone run of 7ab7d27 needed 3, 1, 3, 1 and 2
    runs at tt, ss_cold, ss_hot, ff_cold and ff_hot, and every stop printed a timestep of
    2.5e-19 s, an eighth of the least step, at a select edge. So the stops are Newton
    failures that no step cut resolves, and the rounding reading above does not explain
    them. At tt and ss_hot with delays of 1.1 and 1.2 us that run stopped 4 times in 4
    with 5 ns edges. The same four records, run in full outside CI, stopped 2 times with
    50 fF on the bridge outputs and once with 20 ns edges, but the five corners with 20 ns
    edges (``signoff sim`` of the record bench) then stopped 6 times in 11 runs, 4 of them
    at ff_cold, so about half of all runs stop whatever the edge. The edges stay at 5 ns,
    and the bench tries ten delays, 1.1 to 2.0 us, which leaves about one chance in a
    thousand that a corner stops at every one. A stop at every delay, or any other
    failure, fails the bench. The cause inside ngspice is not found. Design notes 1.27
    removes the stops.

1.26 Start-up after power-up (channel, all five corners)
    The row asks that supply current, both common-mode loops, the CS output, both band-pass
    outputs and the column settle within 100 us of the ramp's start. Three attempts missed
    it (1000 us not settled at four corners, 671 us at ff_hot): settle held for twelve
    frames; a switch across the inputs under settle, released one frame after the ramp
    (128 us at tt, but it stored the electrodes' half-cell offset difference on their double
    layers after every settle pulse, design notes 1.17); and the faster common-mode
    integrator of design notes 1.18. The startup bench at the five corners
    (``signoff sim signoff/channel.toml startup``, with the bench's timing edited for each
    trial) then showed four causes, each fixed in turn.

    1. The input pair's gate charge kicks the recording electrode by 41 mV, which decays
       over 0.16 s. The sequencer now drives a third output, ``inshort``, asserted from reset
       only, and each channel joins its inputs through a small NMOS while it is asserted,
       so the kick is common mode (0.003 to 0.02 mV left). A request never asserts it.
    2. Settle released after one frame left the outputs 14 to 20 mV off for up to 70 us.
       The drawn stage's settle gate line ran in the middle of the bus, beside y and out,
       and coupled 15 and 19 fF into them. It now runs at the outer edge of the bus, beside
       vss, and the release step is gone from the band-pass outputs.
    3. At ss_cold the CS output sat 49 mV off its operating point after release, because
       the SFCS settle switch leaked from its drain to the substrate, so the clamped gate
       differed from the released one. The switch now sits in a p-well on VB.
    4. At ss_cold the preamplifier's error amplifier slewed Ci from 0 V for 30 us with the
       drains at the rail, and the PA was still moving when settle let the SFCS go. Splitting
       Ci between vss and vdd started it near its rest and met the row, but cut the 1 kHz
       supply rejection from 69.5 to 60.5 dB at ss_cold, so it was not kept. Ci is instead
       held at a copy of a trim device at its balance current while ``inshort`` is asserted.
       Released 7 slots before settle, the loop had too little time to remove the copy's
       error of 2 to 4 mV (CS output 15 mV off at tt and ff). Released 26 or 40 slots
       before, the PA was not settled at ss_cold. Released 14, 17 and 20 slots before, the
       row was met at every corner, with the column at most 16.1, 13.3 and 16.5 mV off its
       operating point after 70 us against its 20 mV window. 17 slots (13 us) was taken.

    The clean-clone run of a909bc1 then showed two faults of these parts. With the start
    switch tied to cz, the sparse solver's operating point failed at four corners in the
    model bench's noise deck, and gmin stepping slowed the other benches. Moved to
    cmdrive, the operating point converged, but the start-up row failed at ss_cold and
    ss_hot, because the loop was then fully open while held. The switch now reaches cz
    through 100 kohm, which converges and keeps the row. The input short with its body on
    vss made every long transient two to three and a half times slower (the gain bench
    took 600 s a corner against 175 s). In an isolated p-well on inn it ran at the old
    speed, but one operating point at ff_cold fell back to a transient op, which the
    minimum-size switch (0.5 um by 0.5 um) does not do.

    Settle now ends one whole frame after reset. The row reads 60.5 to 61.0 us at the five
    corners with the schematic blocks and the drawn band-pass stage.

1.27 Record stops at select edges (record bench, tt and ff_cold)
    A stopped run at tt (delay 1.2 us) was cut to the first 110 us, where it stopped again at
    106.585 us, at the start of a select edge. The last accepted time point lay exactly on
    the edge, and every step after it failed Newton down to the least step. Without the
    neighbour's switch, with 20 ns edges, without KLU or without the raised trtol that cut
    run went through, but so sensitive a case shows only that the stop moves. The full
    record was then run with the same select, settle and short edges from PWL sources in
    place of d_cosim and the bridges: four runs at tt, with the edges of the delays 1.1 to
    1.4 us, all went through, against two stops in three d_cosim runs at tt on the same
    circuit. The same edges from a d_source vector through the same dac_bridges went
    through four times with the schematic preamplifier, but stopped once at the first
    select edge with the drawn one. Fix: ``measure/record_run.py`` runs the sequencer in
    Icarus first (``benches/colseq_record.sv`` on ``rtl/colseq.sv``, reset and request as the
    deck had them) and writes each output change as a 5 ns ramp of a PWL source. The deck
    has no path back from the analog side to the sequencer, so its outputs are the same. The
    record runs once a corner. The stop lies in ngspice's handling of event-driven devices
    at an edge; its mechanism was not found and no deck without the channel shows it.

1.28 Offset tolerance operating points (offtol bench, ss_cold)
    Seven operating points, each solved afresh after a reset in one deck, sent one point at
    ss_cold through gmin and source stepping into a transient op, so both rows
    read "not measured", and the run took 730 s. The bench is now a command
    (``measure/offtol.py``). It solves the settle-held point first, then zero offset from it,
    and each offset from its neighbour nearer zero (10, 15 and 20 mV of each polarity), with
    the 500 Hz gain from an AC run of its own deck on that point. Only the held point needs
    gmin stepping. At ss_cold the bench reads 15.40 and -15.42 mV in 17 s.

1.29 Drawn preamplifier loading its electrodes (channel gain bench, tt)
    With the preamplifier extracted the channel read 17.2 dB, because the input difference
    walked to -41 mV in 0.4 s and clipped the preamplifier. Both electrodes fed about 60 pA
    into the inputs in every transient, none at the operating point, and each of the 40
    extracted fingers of an input device drew 2.5 pA. The schematic with its input pair
    written as 40 single-finger devices did the same, one 40-finger device did not, and
    with the input held by a voltage source no current flowed. With ``gmin=1e-15`` the
    current was gone and the gain bench read 60.68 dB. ngspice puts gmin across each
    device in a transient, and 80 fingers at 1e-12 S load a 1 Gohm electrode by 8%. The
    channel's configuration now sets gmin to 1e-15, which the check in section 2.1 had
    already shown to leave the schematic channel's figures unchanged.

1.30 RS2 drawn as units (SFCS, tt)
    RS2 drawn as five 1.6 um units of the replica's resistor passed LVS, but the extracted
    stage gain fell by 4.9%, from 9.47 to 9.01. Five narrow strips are about 4% above one
    8 um strip, and the CS current had rested on that difference. The schematic now carries
    RS2 as the same five units of 1.6/119 um, with the replica of one, and RL2 of 444 um
    keeps the stage gain near 9.5 and its output near 1.9 V.

1.31 Settle recovery read at the window's end (settle bench, all corners)
    ``recovery_ms`` read 2 at every corner, because a window of one 500 Hz period could end
    no sooner than 2 ms after release. The windows now start every 0.25 ms from release,
    and the channel counts as recovered from the start of the first window from which every
    later one is within 1 dB.

1.32 Run time with three drawn blocks (channel, all corners)
    With the preamplifier, the follower stage and both band-pass stages extracted, the gain
    bench took 396 to 411 s of CPU a corner against 206 s before, over the 5 min a run may
    take, and the noise bench 101 to 271 s. Magic gives every finger its own device: 596
    MOS devices in the channel, 205 of them in the preamplifier. ``extract/merge.py`` joins the
    fingers of each device in a copy of Magic's netlist (205 into 22 in the preamplifier, 49
    into 15 in the follower stage, 144 into 52 in each band-pass stage) and keeps every wiring
    capacitor. The gain bench at tt then read 60.6428 dB against 60.6420 dB on Magic's own
    netlist, with 149 s of CPU against 411 s. The channel simulates the joined copy through
    the ``extracted`` key of each block, which LVS matches against the schematic as it does
    Magic's netlist.

1.33 Clamp line beside the drawn coupling node (channel, tt and ff_cold)
    With the follower stage extracted, the start-up row was missed at tt and ff_cold. After
    release the CS output sat 11.3 mV below its operating point, outside the bench's 10 mV
    window. The settle bench read a step of -0.75 mV on the coupling node at release against
    -0.40 mV on the schematic, and the stage's gain of 9.4 carried it to the CS output. The
    cause was 0.50 fF of wiring from ``gate`` to ``clamp``, which swings the full supply.
    In the switch row the clamp track ran 1 um from the gate track, the clamp stub crossed
    under it, and the clamp track crossed the gate bus line. The clamp line now takes the
    track nearest the switch, with the vb track between it and gate, and the inner edge of
    the bus, so it crosses no part of gate. The capacitance fell to 0.049 fF, the step to
    -0.44 mV (-0.40 mV on the schematic), and the CS output settled within 61.6 us at tt and
    61.0 us at ff_cold.

1.34 Preamplifier resistors from one unit (preamplifier alone and channel gain, tt)
    The layout plan asks for RS and both RL halves from one rhigh unit. Drawn from a 2/64.75 um
    unit (RS five units in parallel, each RL half sixteen in series, the schematic written the
    same way), the block passed its own sign-off with a gain of 29.20 against 29.87 and 2.27 uV
    of noise at tt. A 2 um strip is about 3.3% more resistive a square than a 10 um one, so
    RL/RS became exactly 80 against 82.2. In the channel, a 1 ms cut of the gain deck took 65 s
    against 6 s with the earlier drawing, with 15,709 Newton iterations for 495 time points
    against 461 for 173, and the full gain bench did not finish in 30 min. The waveforms agreed
    with the earlier run within a few mV, so nothing oscillated. Removing the dummy units,
    joining each RL chain or each RS into one device, or dropping the wiring on the chains'
    row-crossing nodes each left it as slow, and the cause was not found. On the netlist with
    the fingers of each device joined (design notes 1.32) the gain bench at tt took 78 s and
    read 60.45 dB, but in a clean-clone CI run of that drawing the record bench took 620 to
    1180 s of CPU at four corners against 114 to 124 s, the spec step 1409 s against 466 s, and
    the stability bench's operating point at ff_cold fell back to a transient op. The earlier
    drawing stays, and the item is open in ``signoff/pending``.

1.35 Model bench noise point with the drawn blocks (model bench, tt and ss_cold)
    The model bench's ``.noise`` deck started from the operating point of its AC deck and
    stepped gmin the spice3 way in ten steps. With the drawn blocks extracted it fell back to
    a transient op at every corner, and without the start at ss_cold still, so the model rows
    had no value. With dynamic gmin stepping and no start it finds a true operating point at
    all five corners.

2 Simulation checks
-------------------

2.1 gmin and the coupling pole
    The gain and power-up benches were run once at tt with ``.options gmin=1e-15`` added, on
    the circuit of commit 070a449, through ``signoff sim``. The gain bench gave 60.187 dB and
    flat_30hz_db of -0.5810 dB, against 60.1867 dB and -0.5809 dB at the default gmin in the
    clean-clone CI run of the same circuit. The power-up coupling-node errors at 20 ms were
    equal to the printed digits in the gmin run and in a run at the default gmin (SFCS -960 and -392 mV, BP1 337 mV, BP2 329 mV,
    OA 260 mV, for +10 and -10 mV of electrode offset). The coupling pole is therefore not
    set by gmin. The same check on the circuit of commit 82c1dcd, before the Miller load
    change, agreed in the same way.

3 Open rows
-----------

No row is missed. The start-up row, missed after three attempts, was met by the fourth
(design notes 1.26).
