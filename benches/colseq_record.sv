//==============================================================================
// colseq_record.sv - column sequencer run for the record bench
//==============================================================================
// Simulation only. The array controller's slot clock and frame strobe (hold)
// are made here, reset is released in the middle of the second slot and
// request stays low, as the record deck had them. Every change of the four
// outputs the deck needs is written to +vectors=FILE as "time_ns bits", and
// the run ends at +stop_ns=N. measure/record_run.py turns the file into a
// d_source vector for ngspice.
`timescale 1ns / 1ps

module colseq_record #(
    parameter real FRAME_NS = 50000.0,  // 20 kS/s a channel
    parameter int  SLOTS    = 65,       // 64 channels and the dummy reference
    parameter real HIGH_NS  = 100.0,    // clock high time, the break between selects
    parameter int  HOLD_AT  = 4,        // slot in which the frame strobe rises
    parameter int  HOLD_FOR = 4         // strobe length, slots
);

    localparam real SLOT_NS = FRAME_NS / SLOTS;

    logic        clk  = 1'b0;
    logic        hold = 1'b0;
    logic        rst_n;
    logic        request = 1'b0;
    logic [SLOTS-1:0] sel;
    logic        settle;
    logic        inshort;
    logic        neighbour = 1'b0;
    logic [3:0]  selects;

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

    // reset asserted at time 0 (from x, so the sequencer sees its edge)
    initial begin
        rst_n = 1'b0;
        #(1.5 * SLOT_NS) rst_n = 1'b1;
    end

    colseq #(.SLOTS(SLOTS)) sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .hold    (hold),
        .request (request),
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

    // Settle leaves inverted, and its driver in the deck inverts it back, so
    // the operating point, which sees the vector's first line, has settle
    // asserted.
    assign selects = {~settle, sel[0], neighbour, inshort};

    // vectors
    integer file;
    real    stop_ns;
    string  path;

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("stop_ns=%f", stop_ns)) begin
            $display("colseq_record: +vectors=FILE and +stop_ns=N are needed");
            $finish;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("colseq_record: cannot write %s", path);
            $finish;
        end
        #(stop_ns);
        $fclose(file);
        $finish;
    end

    always @(selects)
        $fstrobe(file, "%0.3f %b", $realtime, selects);

endmodule
