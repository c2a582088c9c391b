// ----------------------------------------------------------------------------
// loop_model_tb.sv  settling run of the loop on the fitted model
// ----------------------------------------------------------------------------
// The logic is that of the transistor deck (benches/loop_logic.sv): EARLY
// held on the falling REF edge, the tracker, the fine step of the sequencer
// and the lock detector. The model runs without noise, as the transistors
// do.

`timescale 1ns / 1fs

module loop_model_tb #(
    parameter int  CT_START   = 20,
    parameter int  BAND       = `DAPLO_FIT_LOCK_BAND,
    parameter int  CC         = `DAPLO_FIT_LOCK_CC,
    parameter int  CF         = `DAPLO_FIT_LOCK_CF,
    parameter int  N          = 10,
    parameter int  D          = 1,
    parameter int  R_UNITS    = 6,
    parameter int  Q_UNITS    = 5,
    parameter real PHASE_STEP = 0.3,
    parameter int  WINDOW     = 8,
    parameter int  LOCK_WINDOW = `DAPLO_FIT_LOCK_WINDOW,
    parameter int  MAX_CYCLES = 96
);

    localparam real T_REF_NS = 3125.0;
    localparam int  REG_WAIT = 64;

    logic        ref_clk  = 1'b0;
    logic        rst_n    = 1'b0;
    logic        en_reg   = 1'b0;
    logic        en_osc   = 1'b0;
    logic        inj_en   = 1'b0;
    logic [3:0]  n        = 4'(N);
    logic        band     = 1'(BAND);
    real         drift    = 0.0;
    real         leakage_drift = 0.0;
    real         early_ns = 0.0;
    real         vreg;
    logic        ckout;
    logic        early;
    logic        early_held;
    logic        nth;
    logic [12:0] cc;
    logic [5:0]  cf;
    logic [31:0] ct;
    logic [5:0]  ct_count;
    logic [5:0]  ct_start;
    logic [5:0]  ct_value;
    logic        decision;
    logic        decision_early;
    logic        at_low;
    logic        at_high;
    logic        track_enable;
    logic        track_primed;
    logic        stepping;
    logic        stuck;
    logic        lock;
    logic        loss_of_lock;

    // ------------------------------------------------------------------------
    // Reference with one phase step
    // ------------------------------------------------------------------------
    // The high phase that follows the start edge is cut by early_ns, so every
    // later edge comes that much early, as in the transistor deck.

    initial begin
        forever begin
            #(T_REF_NS / 2.0) ref_clk = 1'b1;
            #(T_REF_NS / 2.0 - early_ns) ref_clk = 1'b0;
            early_ns = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Model and logic
    // ------------------------------------------------------------------------

    daplo_model #(
        .SEED     (1),
        .JITTER_S (0.0)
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

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            early_held <= 1'b0;
        else
            early_held <= early;
    end

    tracker #(
        .RESET_COUNT (CT_START)
    ) tracker (
        .clk            (ref_clk),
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
        .CC_START (CC),
        .CF_START (CF)
    ) fine_step (
        .clk          (ref_clk),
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
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .window         (7'(LOCK_WINDOW)),
        .decision       (decision),
        .decision_early (decision_early),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock)
    );

    // ------------------------------------------------------------------------
    // Record, one line a REF cycle
    // ------------------------------------------------------------------------
    // Every value is read just before the REF edge that closes its cycle,
    // because the flops take their new values after it.

    int resets = 0;
    int cycle  = 0;
    int locked_at = -1;

    always @(posedge ckout) resets = resets + 1;

    always @(posedge ref_clk) begin
        if (rst_n) begin
            cycle = cycle + 1;
            $display("cycle %0d resets %0d ct %0d cf %0d cc %0d decision %0d early %0d lock %0d stuck %0d",
                     cycle, resets, ct_value, cf, cc, decision, decision_early, lock, stuck);
            if (lock === 1'b1 && locked_at < 0)
                locked_at = cycle;
        end
        resets = 0;
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        // Hold EN_OSC for the sequencer's regulator wait, because the
        // regulator start-up at the fit takes microseconds.
        en_reg = 1'b1;
        repeat (REG_WAIT) @(negedge ref_clk);
        #(T_REF_NS * 0.25);
        en_osc   = 1'b1;
        inj_en   = 1'b1;
        early_ns = PHASE_STEP * T_REF_NS / N;
        @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        while (cycle < MAX_CYCLES && !(locked_at > 0 && cycle >= locked_at + WINDOW + 1))
            @(negedge ref_clk);
        $display("cycles = %0d", cycle);
        $finish;
    end

endmodule
