// ----------------------------------------------------------------------------
// step_tb.sv  finer tracker response to a code step, on the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module step_tb #(
    parameter int  CT_START = 24,
    parameter int  D        = 1,
    parameter int  N        = 10,
    parameter int  BAND     = `DAPLO_FIT_LOCK_BAND,
    parameter int  CC       = `DAPLO_FIT_LOCK_CC,
    parameter int  CF       = `DAPLO_FIT_LOCK_CF,
    parameter int  CYCLES   = 10,
    parameter int  SEED     = 1,
    parameter real JITTER_S = 0.0
);

    localparam real T_REF_NS = 3125.0;
    localparam int  REG_WAIT = 64;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        en_reg  = 1'b0;
    logic        en_osc  = 1'b0;
    logic        inj_en  = 1'b0;
    logic [3:0]  n       = 4'(N);
    logic [12:0] cc      = 13'(CC);
    logic [5:0]  cf      = 6'(CF);
    logic        band    = 1'(BAND);
    logic [31:0] ct;
    real         drift   = 0.0;
    real         leakage_drift = 0.0;
    logic        ckout;
    logic        early;
    logic        nth;
    real         vreg;
    logic [5:0]  ct_count;
    logic        decision;
    logic        decision_early;
    logic        at_low;
    logic        at_high;
    int          held_ct;

    always #(T_REF_NS / 2.0) ref_clk = ~ref_clk;

    daplo_model #(
        .SEED     (SEED),
        .JITTER_S (JITTER_S)
    ) dut (
        .ref_clk       (ref_clk),
        .en_reg        (en_reg),
        .en_osc        (en_osc),
        .trial         (1'b0),
        .inj_en        (inj_en),
        .arm           (1'b0),
        .band          (band),
        .n             (n),
        .cc            (cc),
        .cf            (cf),
        .ct            (ct),
        .drift         (drift),
        .leakage_drift (leakage_drift),
        .ckout         (ckout),
        .early         (early),
        .nth           (nth),
        .seld          (),
        .vreg          (vreg)
    );

    tracker #(
        .RESET_COUNT (CT_START)
    ) tracker (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .early          (early),
        .ct_start       (6'(CT_START)),
        .d              (4'(D)),
        .ct_count       (ct_count),
        .ct             (ct),
        .decision       (decision),
        .decision_early (decision_early),
        .at_low         (at_low),
        .at_high        (at_high)
    );

    // ------------------------------------------------------------------------
    // Start in injection, logic out of reset after the first edge
    // ------------------------------------------------------------------------

    always @(negedge ref_clk) held_ct = ct_count;

    initial begin
        // Hold EN_OSC for the sequencer's regulator wait, because the
        // regulator start-up at the fit takes microseconds, not nanoseconds.
        en_reg = 1'b1;
        repeat (REG_WAIT) @(negedge ref_clk);
        #(T_REF_NS * 0.25);
        en_osc = 1'b1;
        inj_en = 1'b1;
        @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= CYCLES; cycle++) begin
            @(posedge ref_clk);
            $display("cycle %0d ct %0d early %0d", cycle, held_ct, early);
        end
        $finish;
    end

endmodule
