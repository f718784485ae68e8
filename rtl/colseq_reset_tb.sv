// =============================================================================
// colseq_reset_tb.sv - unknown outputs after reset, column sequencer
// =============================================================================

`timescale 1ns / 1ps

module colseq_reset_tb #(
    parameter int SLOTS = 65
);

    localparam real PERIOD    = 769.0;
    localparam real HIGH_TIME = 100.0;
    localparam real LOW_TIME  = PERIOD - HIGH_TIME;
    localparam int  PRINTED   = 20;

    // inputs unknown from power-up until reset has been asserted
    logic             clk     = 1'b0;
    logic             rst_n   = 1'bx;
    logic             hold    = 1'bx;
    logic             request = 1'bz;
    logic [SLOTS-1:0] sel;
    logic             settle;
    logic             inshort;

    int unknown_outputs = 0;
    int samples         = 0;
    bit counting        = 1'b0;

    colseq #(
        .SLOTS (SLOTS)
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

    // =========================================================================
    // Unknown bits
    // =========================================================================
    // Counting starts at the first rising edge with reset asserted. Every
    // output bit is sampled just after each edge and in the middle of each
    // phase.
    always @(posedge clk) if (rst_n === 1'b0) counting = 1'b1;

    task automatic sample();
        int unknown;
        unknown = 0;
        foreach (sel[i])
            if ($isunknown(sel[i])) unknown++;
        if ($isunknown(settle)) unknown++;
        if ($isunknown(inshort)) unknown++;
        if (unknown != 0 && unknown_outputs < PRINTED)
            $display("UNKNOWN %t: sel %b settle %b inshort %b", $realtime, sel, settle, inshort);
        unknown_outputs += unknown;
        samples++;
    endtask

    always @(posedge clk) if (counting) begin
        #1.0;
        sample();
        #(HIGH_TIME / 2 - 1.0);
        sample();
    end

    always @(negedge clk) if (counting) begin
        #1.0;
        sample();
        #(LOW_TIME / 2 - 1.0);
        sample();
    end

    // =========================================================================
    // Stimulus
    // =========================================================================
    task automatic next_edges(input int count);
        repeat (count) @(posedge clk);
        #(300.0);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with every register unknown, then reset with inputs unknown
        next_edges(2);
        rst_n = 1'b0;
        next_edges(3);
        hold    = 1'b0;
        request = 1'b0;
        next_edges(1);
        rst_n = 1'b1;

        // two frames and a request
        repeat (2) begin
            next_edges(4);
            hold = 1'b1;
            next_edges(3);
            hold = 1'b0;
            request = 1'b1;
            next_edges(3);
            request = 1'b0;
            next_edges(SLOTS);
        end

        // reset in mid frame, in the high phase
        hold = 1'b1;
        next_edges(3);
        hold = 1'b0;
        next_edges(SLOTS / 2);
        @(posedge clk);
        #(HIGH_TIME / 3);
        rst_n = 1'b0;
        next_edges(2);
        rst_n = 1'b1;
        next_edges(4);
        hold = 1'b1;
        next_edges(3);
        hold = 1'b0;
        next_edges(SLOTS + 4);

        if (samples < 8 * SLOTS)
            $fatal(1, "only %0d samples taken", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
