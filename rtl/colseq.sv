// =============================================================================
// colseq.sv - column sequencer with settle control
// =============================================================================

`timescale 1ns / 1ps

module colseq #(
    parameter int SLOTS          = 65,  // 64 channels, then the shared dummy reference channel
    parameter int SETTLE_FRAMES  = 1,   // settle held this many frames after reset
    parameter int REQUEST_FRAMES = 12,  // settle pulse length on a request
    parameter int SHORT_LEAD     = 17   // inshort released this many slots before settle
) (
    input  logic             clk,      // slot clock, 65 slots x 20 kS/s = 1.3 MHz
    input  logic             rst_n,    // asynchronous reset, active low
    input  logic             hold,     // frame start from the array controller
    input  logic             request,  // settle request, e.g. after a stimulation pulse
    output logic [SLOTS-1:0] sel,      // one column-select line a slot, sel[0] = channel 0
    output logic             settle,   // to every channel's settle input
    output logic             inshort   // to every channel's input short, after reset only
);

    localparam int MOST_FRAMES  = (SETTLE_FRAMES > REQUEST_FRAMES) ? SETTLE_FRAMES : REQUEST_FRAMES;
    localparam int COUNT_BITS   = $clog2(MOST_FRAMES + 1);

    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [2:0]            hold_sync;
    logic [2:0]            request_sync;
    logic                  launch;
    logic                  restart;
    logic [SLOTS-1:0]      token;
    logic [SLOTS-1:0]      token_copy;
    logic                  frame_end;
    logic                  short_end;
    logic                  frame_whole;
    logic [COUNT_BITS-1:0] frames_left;

    // ---------------------------------------------------------------------------
    // Reset release
    // ---------------------------------------------------------------------------
    // Asserted at once, released on the second rising edge, so every register
    // leaves reset on the same edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ---------------------------------------------------------------------------
    // Input synchronisers and edge detection
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hold_sync    <= '0;
            request_sync <= '0;
        end else begin
            hold_sync    <= {hold_sync[1:0], hold};
            request_sync <= {request_sync[1:0], request};
        end

    assign launch  = hold_sync[1] & ~hold_sync[2];
    assign restart = request_sync[1] & ~request_sync[2];

    // ---------------------------------------------------------------------------
    // Token, break-before-make
    // ---------------------------------------------------------------------------
    // The token moves on the rising edge and its copy follows on the falling
    // edge, so a select line falls at the rising edge and the next one rises
    // a clock high time later.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)    token <= '0;
        else if (launch) token <= SLOTS'(1);
        else             token <= token << 1;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) token_copy <= '0;
        else          token_copy <= token;

    assign sel = token & token_copy;

    // ---------------------------------------------------------------------------
    // Settle frame count
    // ---------------------------------------------------------------------------
    // A frame counts only if it started after the reset or request, so a
    // request in the middle of a frame adds the rest of that frame.
    assign frame_end = token[SLOTS-1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            settle      <= 1'b1;
            frames_left <= COUNT_BITS'(SETTLE_FRAMES);
            frame_whole <= 1'b0;
        end else begin
            if (restart) begin
                settle      <= 1'b1;
                frames_left <= COUNT_BITS'(REQUEST_FRAMES);
            end else if (frame_end && frame_whole && settle) begin
                frames_left <= frames_left - 1'b1;
                if (frames_left == 1) settle <= 1'b0;
            end

            if (launch)       frame_whole <= 1'b1;
            else if (restart) frame_whole <= 1'b0;
        end

    // ---------------------------------------------------------------------------
    // Input short
    // ---------------------------------------------------------------------------
    // Falls SHORT_LEAD slots before settle in the last frame of the count, which
    // gives the preamplifier's common-mode loop time to settle once its
    // integrator is let go. A request never closes it again, because each
    // closing would store the electrodes' half-cell offset difference on their
    // double layers.
    assign short_end = token[SLOTS-1-SHORT_LEAD];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            inshort <= 1'b1;
        else if (short_end && frame_whole && settle && frames_left == 1 && !restart)
            inshort <= 1'b0;

endmodule
