// ----------------------------------------------------------------------------
// loop_logic.sv  tracker and lock detect for d_cosim
// ----------------------------------------------------------------------------
// The d_cosim vectors are most significant bit first and follow the port
// order below, so the instance lists its nodes as
//   inputs  [rst_n early seld clk]
//   outputs [lock loss_of_lock ctb31 .. ctb0 decision decision_early
//            early_held seld_held tick], ctb active low
// The outputs are three ports because the Icarus shim of d_cosim carries at
// most 32 bits a port (a 34-bit port hangs ngspice). Icarus keeps the
// declared port order, so the ports form one output vector in SPICE.
//
// CT_START and D come from loop_logic_params.svh, which the run writes into
// its own folder before it compiles there:
//   iverilog -g2012 -I. -s loop_logic -o loop_logic.vvp \
//       rtl/tracker.sv rtl/lock_detect.sv benches/loop_logic.sv
// A missing file stops the compile.

`timescale 1ps / 1ps

module loop_logic (
    input  logic [3:0]  pins_in,
    output logic [1:0]  pins_flag,
    output logic [31:0] pins_ct,
    output logic [4:0]  pins_track
);

`include "loop_logic_params.svh"

    logic        clk;
    logic        rst_n;
    logic        early;
    logic        early_held;
    logic        seld;
    logic        seld_held;
    logic        tick;
    logic [5:0]  ct_count;
    logic [31:0] ct;
    logic        decision;
    logic        decision_early;
    logic        at_low;
    logic        at_high;
    logic        lock;
    logic        loss_of_lock;

    // ------------------------------------------------------------------------
    // Parameter range
    // ------------------------------------------------------------------------

    if (CT_START < 0 || CT_START > 32) begin : bad_ct_start
        $error("loop_logic: CT_START is outside 0..32");
    end
    if (D < 1 || D > 15) begin : bad_d
        $error("loop_logic: D is outside 1..15");
    end

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    assign {rst_n, early, seld, clk} = pins_in;
    assign pins_flag                 = {lock, loss_of_lock};
    // The array's finer inputs are active low
    assign pins_ct                   = ~ct;
    assign pins_track                = {decision, decision_early, early_held, seld_held, tick};

    // ------------------------------------------------------------------------
    // EARLY and SELD sampled half a REF period after the phase detector
    // ------------------------------------------------------------------------
    // The phase detector writes EARLY and SELD just after the REF rising edge,
    // so the tracker reads them through flops on the falling edge. At rise k+1
    // the tracker still sees the result written at rise k. This logic has no
    // sequencer and no relock, so SELD is only passed out for the run to read.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_held <= 1'b0;
            seld_held  <= 1'b0;
        end else begin
            early_held <= early;
            seld_held  <= seld;
        end
    end

    // Toggles once a tracker clock, so a bench can count clocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            tick <= 1'b0;
        else
            tick <= !tick;
    end

    // ------------------------------------------------------------------------
    // Logic, tracking from reset
    // ------------------------------------------------------------------------

    tracker #(
        .RESET_COUNT (CT_START)
    ) tracker (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .early          (early_held),
        .ct_start       (6'(CT_START)),
        .d              (4'(D)),
        .ct_count       (ct_count),
        .ct             (ct),
        .decision       (decision),
        .decision_early (decision_early),
        .at_low         (at_low),
        .at_high        (at_high)
    );

    lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .decision       (decision),
        .decision_early (decision_early),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock)
    );

endmodule
