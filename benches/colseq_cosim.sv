//==============================================================================
// colseq_cosim.sv - column sequencer wrapped for ngspice d_cosim
//==============================================================================
// Simulation only. d_cosim takes one input and one output vector, and the
// first node in the SPICE instance's list is the most significant bit.
`timescale 1ns / 1ps

module colseq_cosim (
    input  logic [3:0] controls,
    output logic [2:0] selects
);

    logic [64:0] sel;
    logic        settle;
    logic        neighbour = 1'b0;

    colseq #(.SLOTS(65), .SETTLE_FRAMES(12), .REQUEST_FRAMES(12)) sequencer (
        .clk     (controls[3]),
        .rst_n   (controls[2]),
        .hold    (controls[1]),
        .request (controls[0]),
        .sel     (sel),
        .settle  (settle)
    );

    // The neighbour holds the column from slot 1 to slot 64 as one window.
    // The gaps between those slots would only open and close its switch on a
    // column it already holds, and toggling it there made the run about four
    // times longer. The gaps around slot 0 are the sequencer's own.
    always @(posedge sel[1] or negedge sel[64])
        neighbour <= sel[1];

    // Settle leaves inverted. d_cosim gives no output before the transient,
    // so its nodes read 0 in the operating point, and the inverting driver
    // then holds settle asserted there, as reset does from time 0.
    assign selects = {~settle, sel[0], neighbour};

endmodule
