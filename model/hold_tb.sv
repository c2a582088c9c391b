// ----------------------------------------------------------------------------
// hold_tb.sv  lock held by the tracker against the model's decision noise
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module hold_tb #(
    parameter int CT_START  = 16,
    parameter int D         = 1,
    parameter int N         = 10,
    parameter int BAND      = `DAPLO_FIT_LOCK_BAND,
    parameter int CC        = `DAPLO_FIT_LOCK_CC,
    parameter int CF        = `DAPLO_FIT_LOCK_CF,
    parameter int DECISIONS = 1000,
    parameter int SEED      = 1,
    parameter real JITTER_S = `DAPLO_FIT_JITTER_S
);

    localparam real T_REF_NS   = 3125.0;
    localparam int  REG_WAIT   = 64;
    localparam int  LONGEST    = 64;
    localparam int  REF_LIMIT  = DECISIONS * (D + 1) * 4 + 100;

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
    logic        lock;
    logic        loss_of_lock;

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

    lock_detect lock_detect (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .decision       (decision),
        .decision_early (decision_early),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock)
    );

    // ------------------------------------------------------------------------
    // Decision record
    // ------------------------------------------------------------------------
    // runs[L] counts the runs of one sign that reached length L, which is the
    // number of losses a rule of L decisions would have declared.

    int   made       = 0;
    int   losses     = 0;
    int   run        = 0;
    int   longest    = 0;
    int   ends       = 0;
    int   ct_low     = 32;
    int   ct_high    = 0;
    int   lock_cycle = -1;
    int   cycles     = 0;
    int   runs [1:LONGEST];
    logic last_sign;

    initial for (int k = 1; k <= LONGEST; k++) runs[k] = 0;

    always @(posedge ref_clk) begin
        if (rst_n) begin
            cycles = cycles + 1;
            if (decision === 1'b1) begin
                made = made + 1;
                run  = (made > 1 && decision_early == last_sign) ? run + 1 : 1;
                last_sign = decision_early;
                if (run <= LONGEST)
                    runs[run] = runs[run] + 1;
                if (run > longest)
                    longest = run;
            end
            if (loss_of_lock === 1'b1)
                losses = losses + 1;
            if (lock === 1'b1 && lock_cycle < 0)
                lock_cycle = cycles;
            if (ct_count < ct_low)
                ct_low = ct_count;
            if (ct_count > ct_high)
                ct_high = ct_count;
        end
    end

    always @(posedge at_low or posedge at_high) ends = ends + 1;

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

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
        for (int k = 0; k < REF_LIMIT && made < DECISIONS; k++)
            @(negedge ref_clk);
        $display("decisions = %0d", made);
        $display("losses = %0d", losses);
        $display("longest_run = %0d", longest);
        $display("lock_cycle = %0d", lock_cycle);
        $display("ct_low = %0d", ct_low);
        $display("ct_high = %0d", ct_high);
        $display("range_ends = %0d", ends);
        for (int k = 8; k <= 24; k += 2)
            $display("runs_%0d = %0d", k, runs[k]);
        $finish;
    end

endmodule
