// =============================================================================
// colseq_tb.sv - self-checking testbench for the column sequencer
// =============================================================================

`timescale 1ns / 1ps

module colseq_tb #(
    parameter int SLOTS          = 65,
    parameter int SETTLE_FRAMES  = 1,
    parameter int REQUEST_FRAMES = 12,
    parameter int SHORT_LEAD     = 17
);

    // 65 slots at 20 kS/s, with a short high time to show the gap
    localparam real PERIOD    = 769.0;
    localparam real HIGH_TIME = 100.0;
    localparam real LOW_TIME  = PERIOD - HIGH_TIME;
    localparam real DRIVE_AT  = 300.0;
    localparam int  PRINTED   = 20;

    logic             clk     = 1'b0;
    logic             rst_n   = 1'b1;
    logic             hold    = 1'b0;
    logic             request = 1'b0;
    logic [SLOTS-1:0] sel;
    logic             settle;
    logic             inshort;

    int failures = 0;

    colseq #(
        .SLOTS          (SLOTS),
        .SETTLE_FRAMES  (SETTLE_FRAMES),
        .REQUEST_FRAMES (REQUEST_FRAMES),
        .SHORT_LEAD     (SHORT_LEAD)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .hold    (hold),
        .request (request),
        .sel     (sel),
        .settle  (settle),
        .inshort (inshort)
    );

    always begin
        #(LOW_TIME)  clk = 1'b1;
        #(HIGH_TIME) clk = 1'b0;
    end

    task automatic fail(input string message);
        if (failures < PRINTED)
            $display("FAIL %t: %s", $realtime, message);
        failures++;
    endtask

    // =========================================================================
    // Reference model
    // =========================================================================
    // Inputs count from the rising edge that samples them. The sequencer acts
    // two rising edges after the sample that first sees a rising input, and
    // starts acting on the third rising edge after reset is released.
    localparam int INPUT_LATENCY = 2;
    localparam int RELEASE_EDGES = 2;

    int  edges_since_release;
    int  hold_age;           // rising edges since hold was sampled rising, -1 if none due
    int  request_age;
    bit  hold_was_high;
    bit  request_was_high;
    int  slot;               // -1 while no token runs
    bit  expected_settle;
    int  frames_read;
    int  frames_owed;
    bit  frame_is_whole;
    bit  owed_from_request;
    bit  expected_short;
    int  short_fell_at;      // rising edge of the short's release, -1 if settle need not follow it

    // scenarios reached
    bit  released_after_reset;
    bit  released_after_request;
    bit  restart_at_frame_end;
    bit  restart_at_launch;
    bit  restart_while_settling;
    bit  restart_while_released;
    bit  restart_after_reset;
    bit  launch_at_frame_end;
    bit  launch_mid_frame;
    bit  short_released_after_reset;
    bit  short_released_after_request;
    bit  restart_at_short_release;
    bit  restart_while_open;

    always @(posedge clk or negedge rst_n) begin : model
        bit launch;
        bit restart;
        bit frame_ends;
        bit short_due;

        if (!rst_n) begin
            edges_since_release = 0;
            hold_was_high       = 1'b0;
            request_was_high    = 1'b0;
            hold_age            = -1;
            request_age         = -1;
            slot                = -1;
            expected_settle     = 1'b1;
            frames_read         = 0;
            frames_owed         = SETTLE_FRAMES;
            owed_from_request   = 1'b0;
            frame_is_whole      = 1'b0;
            expected_short      = 1'b1;
            short_fell_at       = -1;
        end else if (edges_since_release < RELEASE_EDGES) begin
            edges_since_release++;
        end else begin
            edges_since_release++;
            if (hold_age >= 0)    hold_age++;
            if (request_age >= 0) request_age++;
            launch     = (hold_age == INPUT_LATENCY);
            restart    = (request_age == INPUT_LATENCY);
            frame_ends = (slot == SLOTS - 1);

            if (restart && frame_ends)                 restart_at_frame_end   = 1'b1;
            if (restart && launch)                     restart_at_launch      = 1'b1;
            if (restart && expected_settle)            restart_while_settling = 1'b1;
            if (restart && !expected_settle)           restart_while_released = 1'b1;
            if (restart && edges_since_release <= 5)   restart_after_reset    = 1'b1;
            if (launch && frame_ends)                  launch_at_frame_end    = 1'b1;
            if (launch && slot >= 0 && !frame_ends)    launch_mid_frame       = 1'b1;

            // input short, judged on the count before this edge
            short_due = expected_short && expected_settle && frame_is_whole
                        && slot == SLOTS - 1 - SHORT_LEAD && frames_read == frames_owed - 1;
            if (restart && short_due)               restart_at_short_release = 1'b1;
            if (restart && !expected_short)         restart_while_open       = 1'b1;
            if (restart || (launch && !frame_ends)) short_fell_at            = -1;
            if (short_due && !restart) begin
                expected_short = 1'b0;
                short_fell_at  = edges_since_release;
                if (owed_from_request) short_released_after_request = 1'b1;
                else                   short_released_after_reset   = 1'b1;
            end

            // settle count
            if (frame_ends && frame_is_whole && expected_settle)
                frames_read++;
            if (restart) begin
                frames_read       = 0;
                frames_owed       = REQUEST_FRAMES;
                owed_from_request = 1'b1;
                expected_settle   = 1'b1;
            end else if (expected_settle && frames_read == frames_owed) begin
                expected_settle = 1'b0;
                if (owed_from_request) released_after_request = 1'b1;
                else                   released_after_reset   = 1'b1;
                if (short_fell_at >= 0 && edges_since_release - short_fell_at != SHORT_LEAD)
                    fail($sformatf("inshort fell %0d edges before settle, expected %0d",
                                   edges_since_release - short_fell_at, SHORT_LEAD));
                short_fell_at = -1;
            end

            // token
            if (launch)          slot = 0;
            else if (frame_ends) slot = -1;
            else if (slot >= 0)  slot++;

            if (launch)                     frame_is_whole = 1'b1;
            else if (restart || frame_ends) frame_is_whole = 1'b0;

            // input samples
            if (hold_age >= INPUT_LATENCY)    hold_age = -1;
            if (request_age >= INPUT_LATENCY) request_age = -1;
            if (hold && !hold_was_high)       hold_age = 0;
            if (request && !request_was_high) request_age = 0;
            hold_was_high    = hold;
            request_was_high = request;
        end
    end

    // =========================================================================
    // Output checks
    // =========================================================================
    // Each phase is checked in its middle. sel is low through the high phase
    // (break) and holds the token's slot through the low phase (make).
    task automatic check_outputs(input bit high_phase);
        logic [SLOTS-1:0] expected_sel;

        expected_sel = '0;
        if (!high_phase && slot >= 0)
            expected_sel[slot] = 1'b1;

        if (sel !== expected_sel)
            fail($sformatf("sel %h, expected %h (slot %0d, %s phase)",
                           sel, expected_sel, slot, high_phase ? "high" : "low"));
        if (settle !== expected_settle)
            fail($sformatf("settle %b, expected %b", settle, expected_settle));
        if (inshort !== expected_short)
            fail($sformatf("inshort %b, expected %b", inshort, expected_short));
    endtask

    bit checking = 1'b0;

    always @(posedge clk) if (checking) begin
        #(HIGH_TIME / 2);
        check_outputs(1'b1);
    end

    always @(negedge clk) if (checking) begin
        #(LOW_TIME / 2);
        check_outputs(1'b0);
    end

    // edge timing, on every change
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime last_reset = -1.0;
    logic [SLOTS-1:0] sel_before = '0;
    logic             settle_before = 1'b1;

    always @(posedge clk)   last_rise  = $realtime;
    always @(negedge clk)   last_fall  = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(sel) if (checking) begin
        logic [SLOTS-1:0] rising;
        logic [SLOTS-1:0] falling;

        rising  = sel & ~sel_before;
        falling = sel_before & ~sel;
        if ($countones(sel) > 1)
            fail($sformatf("select lines overlap: %h", sel));
        if (rising != 0 && sel_before != 0)
            fail("a select line rose before the last one fell");
        if (rising != 0 && $realtime != last_fall)
            fail("a select line rose away from a falling edge");
        if (falling != 0 && $realtime != last_rise && $realtime != last_reset)
            fail("a select line fell away from a rising edge or reset");
        sel_before = sel;
    end

    always @(settle) if (checking) begin
        if ($realtime != last_rise && $realtime != last_reset)
            fail("settle changed away from a rising edge or reset");
        settle_before = settle;
    end

    always @(inshort) if (checking) begin
        if ($realtime != last_rise && $realtime != last_reset)
            fail("inshort changed away from a rising edge or reset");
    end

    // =========================================================================
    // Stimulus
    // =========================================================================
    // Inputs change a fixed time after a rising edge, away from both edges,
    // so the synchronisers sample them without a race.
    task automatic next_edges(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_AT);
    endtask

    task automatic wait_slot(input int wanted);
        int waited;
        waited = 0;
        do begin
            next_edges(1);
            waited++;
        end while (slot != wanted && waited < 4 * SLOTS);
        if (slot != wanted)
            fail($sformatf("stimulus waited in vain for slot %0d", wanted));
    endtask

    task automatic pulse_hold(input int width);
        hold = 1'b1;
        next_edges(width);
        hold = 1'b0;
    endtask

    task automatic pulse_request(input int width);
        request = 1'b1;
        next_edges(width);
        request = 1'b0;
    endtask

    task automatic frame_then_gap(input int gap);
        pulse_hold(3);
        wait_slot(-1);
        next_edges(gap);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset in the high phase, released in the low phase
        #(LOW_TIME + 20.0);
        rst_n = 1'b0;
        checking = 1'b1;
        next_edges(3);
        rst_n = 1'b1;
        next_edges(4);

        // settle from reset, frames with gaps of different lengths
        for (int frame = 0; frame < SETTLE_FRAMES + 2; frame++)
            frame_then_gap(1 + frame % 4);

        // request while released, then again while settling, in mid frame
        pulse_request(2);
        frame_then_gap(2);
        pulse_hold(3);
        wait_slot(SLOTS / 2);
        pulse_request(3);
        wait_slot(-1);

        // frames back to back, each launch on the previous frame's last edge
        for (int frame = 0; frame < REQUEST_FRAMES + 2; frame++) begin
            pulse_hold(SLOTS / 2);
            wait_slot(SLOTS - 3);
        end
        wait_slot(-1);
        next_edges(3);

        // request whose restart falls on a frame's last edge
        pulse_hold(3);
        wait_slot(SLOTS - 3);
        pulse_request(2);
        wait_slot(-1);
        for (int frame = 0; frame < REQUEST_FRAMES + 1; frame++)
            frame_then_gap(2);

        // request and hold together, restart on the launch edge
        hold    = 1'b1;
        request = 1'b1;
        next_edges(3);
        hold    = 1'b0;
        request = 1'b0;
        wait_slot(-1);

        // hold again in mid frame restarts the token
        pulse_hold(3);
        wait_slot(SLOTS / 3);
        pulse_hold(3);
        wait_slot(-1);
        for (int frame = 0; frame < REQUEST_FRAMES + 1; frame++)
            frame_then_gap(1);

        // reset in mid frame with request and hold held through it
        pulse_hold(3);
        wait_slot(SLOTS / 2);
        #(100.0);
        rst_n   = 1'b0;
        request = 1'b1;
        hold    = 1'b1;
        next_edges(3);
        rst_n = 1'b1;
        next_edges(6);
        hold = 1'b0;
        wait_slot(-1);

        // request held high over several frames counts once
        for (int frame = 0; frame < REQUEST_FRAMES + 2; frame++)
            frame_then_gap(3);
        request = 1'b0;
        next_edges(SLOTS);

        // reset, then a restart on the edge that would release the short
        rst_n = 1'b0;
        next_edges(2);
        rst_n = 1'b1;
        next_edges(4);
        for (int frame = 0; frame < SETTLE_FRAMES - 1; frame++)
            frame_then_gap(2);
        pulse_hold(3);
        wait_slot(SLOTS - 3 - SHORT_LEAD);
        pulse_request(2);
        wait_slot(-1);
        for (int frame = 0; frame < REQUEST_FRAMES + 1; frame++)
            frame_then_gap(2);

        // scenarios that must have been reached
        if (!released_after_reset)   fail("settle never released after reset");
        if (!released_after_request) fail("settle never released after a request");
        if (!restart_at_frame_end)   fail("no restart on a frame's last edge");
        if (!restart_at_launch)      fail("no restart on a launch edge");
        if (!restart_while_settling) fail("no restart while settling");
        if (!restart_while_released) fail("no restart while released");
        if (!restart_after_reset)    fail("no restart from a request held through reset");
        if (!launch_at_frame_end)    fail("no launch on a frame's last edge");
        if (!launch_mid_frame)       fail("no launch in mid frame");
        if (!short_released_after_reset)   fail("inshort never released after reset");
        if (!short_released_after_request) fail("inshort never released after a restarted count");
        if (!restart_at_short_release)     fail("no restart on the edge that releases inshort");
        if (!restart_while_open)           fail("no restart with inshort released");

        $display("failures = %0d", failures);
        $finish;
    end

    // runaway guard
    initial begin
        #(PERIOD * 200.0 * SLOTS);
        $fatal(1, "testbench did not finish");
    end

endmodule
