//==============================================================================
// colseq_cosim.sv - column sequencer wrapped for ngspice d_cosim
//==============================================================================
// Simulation only. d_cosim takes one input and one output vector, and the
// first node in the SPICE instance's list is the most significant bit.
//
// The array controller's slot clock and frame strobe (hold) are made here,
// from Verilog delays, and only reset and request come from SPICE. A clock
// from SPICE put four analog breakpoints into every 769 ns slot and made the
// record about five times longer than the same record from pulse sources;
// made here, the clock costs the analog side nothing, and ngspice only cuts
// a step where a select or settle output changes.
`timescale 1ns / 1ps

module colseq_cosim #(
    parameter real FRAME_NS = 50000.0,  // 20 kS/s a channel
    parameter int  SLOTS    = 65,       // 64 channels and the dummy reference
    parameter real HIGH_NS  = 100.0,    // clock high time, the break between selects
    parameter int  HOLD_AT  = 4,        // slot in which the frame strobe rises
    parameter int  HOLD_FOR = 4         // strobe length, slots
) (
    input  logic [1:0] controls,        // {rst_n, request}
    output logic [3:0] selects          // {settle_n, sel[0], neighbour, inshort}
);

    localparam real SLOT_NS = FRAME_NS / SLOTS;

    logic        clk  = 1'b0;
    logic        hold = 1'b0;
    logic [SLOTS-1:0] sel;
    logic        settle;
    logic        inshort;
    logic        neighbour = 1'b0;

    // Clock edges and strobe changes are placed on absolute times, so the
    // picosecond rounding of each delay does not add up over a record. The
    // clock rises HIGH_NS before the end of each slot; the strobe changes in
    // the middle of a slot, while the clock is low.
    int slot = 0;
    always begin
        #(slot * SLOT_NS + SLOT_NS / 2 - $realtime);
        if (slot % SLOTS == HOLD_AT)            hold = 1'b1;
        if (slot % SLOTS == HOLD_AT + HOLD_FOR) hold = 1'b0;
        #((slot + 1) * SLOT_NS - HIGH_NS - $realtime);
        clk = 1'b1;
        #(HIGH_NS);
        clk = 1'b0;
        slot = slot + 1;
    end

    colseq #(.SLOTS(SLOTS)) sequencer (
        .clk     (clk),
        .rst_n   (controls[1]),
        .hold    (hold),
        .request (controls[0]),
        .sel     (sel),
        .settle  (settle),
        .inshort (inshort)
    );

    // The neighbour holds the column from slot 1 to slot 64 as one window.
    // The gaps between those slots would only open and close its switch on a
    // column it already holds, and each of them would cut the analog step.
    // The gaps around slot 0 are the sequencer's own.
    always @(posedge sel[1] or negedge sel[SLOTS-1])
        neighbour <= sel[1];

    // Settle leaves inverted. d_cosim gives no output before the transient,
    // so its nodes read 0 in the operating point, and the inverting driver
    // then holds settle asserted there, as reset does from time 0.
    assign selects = {~settle, sel[0], neighbour, inshort};

endmodule
