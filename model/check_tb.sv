// ----------------------------------------------------------------------------
// check_tb.sv  self-check of the analog top model at one fit
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module check_tb #(
    parameter int  CT_SLOW       = 19,
    parameter int  CT_FAST       = 20,
    parameter real TRIAL_BIAS    = 0.0,
    parameter real LEAKAGE_DRIFT = 0.0
);

    localparam real T_REF_NS = 3125.0;
    localparam int  FREE_REF = 20;

    logic        ref_clk = 1'b0;
    logic        en_reg  = 1'b0;
    logic        en_osc  = 1'b0;
    logic        trial   = 1'b0;
    logic        inj_en  = 1'b0;
    logic        arm     = 1'b0;
    logic        band    = `DAPLO_FIT_LOCK_BAND;
    logic [3:0]  n       = 4'd10;
    logic [12:0] cc      = `DAPLO_FIT_LOCK_CC;
    logic [5:0]  cf      = `DAPLO_FIT_LOCK_CF;
    logic [31:0] ct;
    int          ct_count = CT_SLOW;
    real         drift   = 0.0;
    real         leakage_drift = LEAKAGE_DRIFT;
    logic        ckout;
    logic        early;
    logic        nth;
    logic        seld;
    real         vreg;
    int          edges   = 0;
    int          failures = 0;
    real         first_ns;
    real         last_ns;

    assign ct = (ct_count >= 32) ? '1 : ((32'd1 << ct_count) - 32'd1);

    always #(T_REF_NS / 2.0) ref_clk = ~ref_clk;

    always @(posedge ckout) begin
        if (edges == 0)
            first_ns = $realtime;
        last_ns = $realtime;
        edges   = edges + 1;
    end

    daplo_model #(
        .JITTER_S   (0.0),
        .TRIAL_BIAS (TRIAL_BIAS)
    ) dut (.*);

    task automatic expect_bit(input string what, input logic seen, input logic wanted);
        if (seen !== wanted) begin
            failures = failures + 1;
            $display("check failed: %s is %b, expected %b", what, seen, wanted);
        end
    endtask

    // One trial: arm after a REF edge, restart on the next, read after the judging edge
    task automatic run_trial(input int code, output logic result);
        ct_count = code;
        @(posedge ref_clk);
        #20 arm = 1'b1;
        @(posedge ref_clk);
        #20 arm = 1'b0;
        @(posedge ref_clk);
        #20 result = early;
        expect_bit("NTH after the trial", nth, 1'b1);
    endtask

    logic result;

    initial begin
        // EN_OSC low holds the oscillator parked
        en_reg = 1'b1;
        repeat (3) @(posedge ref_clk);
        expect_bit("CKOUT edges with EN_OSC low", edges != 0, 1'b0);
        expect_bit("NTH with EN_OSC low", nth, 1'b1);
        if ($abs(vreg - `DAPLO_FIT_VREG_V) > 0.001 * `DAPLO_FIT_VREG_V) begin
            failures = failures + 1;
            $display("check failed: VREG %g V has not settled", vreg);
        end

        // EN_OSC alone leaves the park preset
        @(negedge ref_clk);
        en_osc = 1'b1;
        repeat (2) @(posedge ref_clk);
        expect_bit("CKOUT edges with EN_OSC alone", edges != 0, 1'b0);
        expect_bit("NTH with EN_OSC alone", nth, 1'b1);

        // Free run from a REF-fired start. INJ_EN is dropped while REF is
        // high, before the divider's latches open again.
        @(negedge ref_clk);
        inj_en = 1'b1;
        @(posedge ref_clk);
        #20 inj_en = 1'b0;
        expect_bit("NTH after the REF-fired start", nth, 1'b0);
        repeat (2) @(posedge ref_clk);
        edges = 0;
        repeat (FREE_REF) @(posedge ref_clk);
        $display("free_period_ns = %.6f", (last_ns - first_ns) / (edges - 1));

        // Injection
        inj_en = 1'b1;
        ct_count = CT_FAST;
        repeat (4) @(posedge ref_clk);
        #20 $display("inject_fast_early = %0d", early);
        ct_count = CT_SLOW;
        repeat (4) @(posedge ref_clk);
        #20 $display("inject_slow_early = %0d", early);

        // Trials from park
        inj_en = 1'b0;
        trial  = 1'b1;
        repeat (2) @(posedge ref_clk);
        #20 expect_bit("NTH when parked", nth, 1'b1);
        run_trial(CT_FAST, result);
        $display("trial_fast_early = %0d", result);
        run_trial(CT_SLOW, result);
        $display("trial_slow_early = %0d", result);

        // EN_OSC low again
        trial  = 1'b0;
        @(negedge ref_clk);
        en_osc = 1'b0;
        edges  = 0;
        repeat (2) @(posedge ref_clk);
        expect_bit("CKOUT edges after EN_OSC fell", edges != 0, 1'b0);
        expect_bit("NTH after EN_OSC fell", nth, 1'b1);

        $display("decisions_checked = %0d", dut.decisions_checked);
        $display("check_failures = %0d", failures);
        $finish;
    end

endmodule
