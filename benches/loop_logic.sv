// ----------------------------------------------------------------------------
// loop_logic.sv  tracker and lock detect for d_cosim
// ----------------------------------------------------------------------------
// The d_cosim vectors are most significant bit first and follow the port
// order below, so the instance lists its nodes as
//   inputs  [rst_n early seld clk]
//   outputs [lock loss_of_lock ctb31 .. ctb0 decision decision_early
//            early_held seld_held tick ccb12 .. ccb0 cfb5 .. cfb0 stuck],
//            code bits active low
// The outputs are four ports because the Icarus shim of d_cosim carries at
// most 32 bits a port (a 34-bit port hangs ngspice). Icarus keeps the
// declared port order, so the ports form one output vector in SPICE.
//
// CT_START, CC_START, CF_START, D, R_UNITS, Q_UNITS and LOCK_WINDOW come
// from loop_logic_params.svh, which the run writes into its own folder before it
// compiles there:
//   iverilog -g2012 -I. -s loop_logic -o loop_logic.vvp rtl/tracker.sv \
//       rtl/lock_detect.sv benches/loop_fine_step.sv benches/loop_logic.sv
// A missing file stops the compile.

`timescale 1ps / 1ps

module loop_logic (
    input  logic [3:0]  pins_in,
    output logic [1:0]  pins_flag,
    output logic [31:0] pins_ct,
    output logic [4:0]  pins_track,
    output logic [19:0] pins_code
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
    logic [5:0]  ct_start;
    logic [5:0]  ct_value;
    logic [31:0] ct;
    logic [12:0] cc;
    logic [5:0]  cf;
    logic        track_enable;
    logic        track_primed;
    logic        stepping;
    logic        stuck;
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
    if (R_UNITS < 3 || R_UNITS > 8 || Q_UNITS < 3 || Q_UNITS > 8) begin : bad_ratio
        $error("loop_logic: R_UNITS or Q_UNITS is outside 3..8");
    end
    if (CC_START < 0 || CC_START > 8191 || CF_START < 0 || CF_START > 63) begin : bad_code
        $error("loop_logic: CC_START or CF_START is out of range");
    end
    if (LOCK_WINDOW < 0 || LOCK_WINDOW > 64) begin : bad_window
        $error("loop_logic: LOCK_WINDOW is outside 0..64");
    end

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    assign {rst_n, early, seld, clk} = pins_in;
    assign pins_flag                 = {lock, loss_of_lock};
    // The array's finer inputs are active low
    assign pins_ct                   = ~ct;
    assign pins_track                = {decision, decision_early, early_held, seld_held, tick};
    assign pins_code                 = {~cc, ~cf, stuck};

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
        .enable         (track_enable),
        .primed         (track_primed),
        .early          (early_held),
        .ct_start       (ct_start),
        .d              (4'(D)),
        .ct_count       (ct_count),
        .ct             (),
        .decision       (decision),
        .decision_early (decision_early),
        .at_low         (at_low),
        .at_high        (at_high)
    );

    loop_fine_step #(
        .CT_START (CT_START),
        .CC_START (CC_START),
        .CF_START (CF_START)
    ) fine_step (
        .clk          (clk),
        .rst_n        (rst_n),
        .r_units      (4'(R_UNITS)),
        .q_units      (5'(Q_UNITS)),
        .ct_count     (ct_count),
        .at_low       (at_low),
        .at_high      (at_high),
        .cc           (cc),
        .cf           (cf),
        .ct_start     (ct_start),
        .ct_value     (ct_value),
        .ct           (ct),
        .track_enable (track_enable),
        .track_primed (track_primed),
        .stepping     (stepping),
        .stuck        (stuck)
    );

    lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .window         (7'(LOCK_WINDOW)),
        .decision       (decision),
        .decision_early (decision_early),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock)
    );

endmodule
