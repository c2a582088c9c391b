// ----------------------------------------------------------------------------
// model_loop_tb.sv  relock and tracking figures of the logic on the model
// ----------------------------------------------------------------------------
// Build with the fit of one corner on the include path, for example
//   iverilog -g2012 -I model/fits/tt -s model_loop_tb -o model_loop_tb.vvp \
//       model/ldo_model.sv model/divider_model.sv model/dclo_model.sv \
//       model/daplo_model.sv rtl/*.sv benches/model_loop_tb.sv
//   vvp -n model_loop_tb.vvp
// It prints, besides INFO lines,
//   relock_finer_cycles  = worst update cycles to relock after standby, drift within the finer range
//   relock_coarse_cycles = worst update cycles to relock after standby, drift beyond the fine range
//   relock_finer_noiseless_cycles, relock_coarse_noiseless_cycles = the same without noise
//   lock_band_finer_units = 95 % point of the code error in lock
//   relock_finer_band_cycles, relock_coarse_band_cycles = update cycles to the first
//       declaration of lock after the code entered the lock band
//   relock_declared_outside_cases = relocks started outside the band with lock
//       declared before the code entered it
//   tracking_bw_khz      = linearised bandwidth of the finer tracking loop
//   tracking_bw_shot_khz = the same with the shot noise of the charging current alone
// and ends with $finish. A run that cannot make a figure stops with $fatal.
// -P model_loop_tb.JITTER_S=0 gives the noiseless oscillator, SEED the seed of
// the model's noise and of the drifts.

`timescale 1ns / 1fs

`include "daplo_fit.svh"

module model_loop_tb #(
    parameter int  SEED       = 1,
    parameter real JITTER_S   = `DAPLO_FIT_JITTER_S,
    parameter int  FINER_RUNS = 5,
    parameter int  FLIPS      = 32,
    parameter int  DECISIONS  = 12000
);

    localparam real T_REF = 3125.0;

    // ------------------------------------------------------------------------
    // Logic and model
    // ------------------------------------------------------------------------

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        standby = 1'b0;
    logic        early;
    logic        nth;
    logic        seld;
    logic        ckout;
    real         vreg;
    real         drift = 0.0;
    real         leakage_drift = 0.0;
    logic        reset_seen = 1'b0;
    logic        en_reg_model;

    logic        en_reg, en_osc, trial, inj_en, arm, band;
    logic [3:0]  n;
    logic [12:0] cc;
    logic [5:0]  cf;
    logic [31:0] ct;
    logic        lock, loss_of_lock, cal_fail;
    logic [15:0] rdata;
    logic [3:0]  addr  = 4'h0;
    logic [15:0] wdata = 16'h0;
    logic        write = 1'b0;

    // The model sees EN_REG low until the logic has been reset once
    assign en_reg_model = reset_seen ? en_reg : 1'b0;

    always #(T_REF / 2.0) ref_clk = !ref_clk;

    daplo_ctrl dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .standby      (standby),
        .early        (early),
        .nth          (nth),
        .seld         (seld),
        .addr         (addr),
        .wdata        (wdata),
        .write        (write),
        .read         (1'b0),
        .rdata        (rdata),
        .en_reg       (en_reg),
        .en_osc       (en_osc),
        .trial        (trial),
        .inj_en       (inj_en),
        .arm          (arm),
        .band         (band),
        .n            (n),
        .cc           (cc),
        .cf           (cf),
        .ct           (ct),
        .lock         (lock),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail)
    );

    daplo_model #(
        .SEED     (SEED),
        .JITTER_S (JITTER_S)
    ) model (
        .ref_clk       (ref_clk),
        .en_reg        (en_reg_model),
        .en_osc        (en_osc),
        .trial         (trial),
        .inj_en        (inj_en),
        .arm           (arm),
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
        .seld          (seld),
        .vreg          (vreg)
    );

    // ------------------------------------------------------------------------
    // Oscillator arithmetic from the fit
    // ------------------------------------------------------------------------

    function automatic real coarse_current(input logic [12:0] code);
        real bit_a [13];
        real sum = 0.0;
        bit_a = '{`DAPLO_FIT_I_CC0_A, `DAPLO_FIT_I_CC1_A, `DAPLO_FIT_I_CC2_A,
                  `DAPLO_FIT_I_CC3_A, `DAPLO_FIT_I_CC4_A, `DAPLO_FIT_I_CC5_A,
                  `DAPLO_FIT_I_CC6_A, `DAPLO_FIT_I_CC7_A, `DAPLO_FIT_I_CC8_A,
                  `DAPLO_FIT_I_CC9_A, `DAPLO_FIT_I_CC10_A, `DAPLO_FIT_I_CC11_A,
                  `DAPLO_FIT_I_CC12_A};
        for (int i = 0; i < 13; i++)
            if (code[i])
                sum += bit_a[i];
        return sum;
    endfunction

    function automatic real base_current();
        return (band ? `DAPLO_FIT_I_OFF1_A : `DAPLO_FIT_I_OFF0_A) + coarse_current(cc)
             + cf * `DAPLO_FIT_I_CF_A;
    endfunction

    function automatic real charge();
        return band ? `DAPLO_FIT_Q_BAND1_C : `DAPLO_FIT_Q_BAND0_C;
    endfunction

    // Finer code, not rounded, at which N periods equal one REF period
    function automatic real target_ct();
        real needed;
        needed = charge() / (T_REF * 1e-9 * (1.0 + drift) / n - `DAPLO_FIT_T_D_S);
        return (needed - base_current()) / `DAPLO_FIT_I_CT_A;
    endfunction

    // Drift that puts the flip at the finer code target, at the present codes
    function automatic real drift_for(input real target);
        real period_s;
        period_s = charge() / (base_current() + target * `DAPLO_FIT_I_CT_A) + `DAPLO_FIT_T_D_S;
        return n * period_s / (T_REF * 1e-9) - 1.0;
    endfunction

    // Relative drift worth one finer unit at the present codes
    function automatic real finer_unit();
        return `DAPLO_FIT_I_CT_A / (base_current() + 16.0 * `DAPLO_FIT_I_CT_A);
    endfunction

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    int   ref_edges = 0;
    int   trials = 0;
    logic last_arm = 1'b0;

    always @(posedge ref_clk) begin
        ref_edges++;
        if (arm === 1'b1 && last_arm !== 1'b1)
            trials++;
        last_arm = arm;
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic wait_lock(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge ref_clk);
            #1;
            if (lock === 1'b1) begin
                taken = i + 1;
                return;
            end
        end
    endtask

    // Update cycles from the REF edge that ends the regulator wait to the
    // edge at which lock is seen. A trial takes three REF cycles and counts as
    // one. Every other two REF cycles count as one, flushes included.
    function automatic int update_cycles(input int ref_cycles, input int trial_count);
        int rest;
        rest = ref_cycles - 3 * trial_count;
        return trial_count + ((rest > 0) ? (rest + 1) / 2 : 0);
    endfunction

    // Standby with the recentring steps, a new drift, then wake. The new
    // drift puts the flip at the finer code target when target is positive,
    // and adds offset to the drift otherwise. Returns the update cycles to
    // lock, or -1.
    // Lock band in finer units, the 95 % point of the code error in a long
    // locked run, or negative before it is known. With a band, a relock also
    // gives band_updates: the update cycles to the first declaration of lock
    // after the code first entered the band, -1 when that never came and -2
    // when the code started inside the band.
    real band_units = -1.0;
    int  declared_outside = 0;

    task automatic relock(input real target, input real offset, input int limit,
                          output int updates, output int band_updates);
        real flip_before;
        real flip_after;
        real error_units;
        int start_edge;
        int start_trials;
        int taken;
        int guard = 0;
        logic outside;
        logic entered;
        standby = 1'b1;
        while (en_reg === 1'b1 && guard < 200) begin
            @(posedge ref_clk);
            guard++;
        end
        if (en_reg === 1'b1)
            $fatal(1, "model_loop_tb: no standby within 200 REF cycles");
        repeat (50) @(posedge ref_clk);
        flip_before = target_ct();
        drift       = (target > 0.0) ? drift_for(target) : drift + offset;
        flip_after  = target_ct();
        standby     = 1'b0;
        do begin
            @(posedge ref_clk);
            #1;
        end while (dut.sequencer.state == 4'd0 || dut.sequencer.state == 4'd1);
        start_edge   = ref_edges;
        start_trials = trials;
        updates      = -1;
        outside      = (band_units >= 0.0) && ($abs($countones(ct) - target_ct()) > band_units);
        band_updates = outside ? -1 : -2;
        entered      = 1'b0;
        for (int i = 0; i < limit; i++) begin
            error_units = $countones(ct) - target_ct();
            if (!entered && $abs(error_units) <= band_units)
                entered = 1'b1;
            if (lock === 1'b1 && outside && !entered && updates < 0)
                declared_outside++;
            if (lock === 1'b1 && updates < 0)
                updates = update_cycles(ref_edges - start_edge, trials - start_trials);
            if (lock === 1'b1 && outside && entered) begin
                band_updates = update_cycles(ref_edges - start_edge, trials - start_trials);
                break;
            end
            if (updates >= 0 && !outside)
                break;
            @(posedge ref_clk);
            #1;
        end
        $display("INFO %s relock with the flip moved from CT %0.1f to %0.1f at the stored codes: %0d update cycles, %0d to lock after entering the band, now CC %0d CF %0d CT %0d",
                 model.dclo.noise_scale > 0.0 ? "noisy" : "noiseless",
                 flip_before, flip_after, updates, band_updates, cc, cf, $countones(ct));
    endtask

    // A relock that never ended counts as 999
    function automatic int worse(input int so_far, input int updates);
        int value;
        value = (updates < 0) ? 999 : updates;
        return (value > so_far) ? value : so_far;
    endfunction

    // ------------------------------------------------------------------------
    // Tracking gain
    // ------------------------------------------------------------------------
    // At every tracker decision in lock the offset x of the judged code from
    // the flip code and the sign s of the decision (+1 fast) are kept. The
    // slope of the mean of s against x, by least squares through the origin,
    // is the loop gain per update g. A first-order loop with gain g per update
    // has a bandwidth of g f_update / (2 pi), with f_update = f_REF / (2 D).
    // The same decisions give the runs of one sign, counted at every length
    // that they reach, which set the loss-of-lock rule.

    real sum_xs = 0.0;
    real sum_xx = 0.0;
    int  taken_decisions = 0;
    logic gathering = 1'b0;
    int  run_length = 0;
    logic run_sign;
    int  reached [1:32];

    initial for (int k = 1; k <= 32; k++) reached[k] = 0;

    int  band_bins [0:4095];

    initial for (int k = 0; k < 4096; k++) band_bins[k] = 0;

    // 95 % point of the code error, in quarter units
    function automatic real band_point();
        int total = 0;
        int below = 0;
        for (int k = 0; k < 4096; k++)
            total += band_bins[k];
        for (int k = 0; k < 4096; k++) begin
            below += band_bins[k];
            if (below >= 0.95 * total)
                return (k + 1) / 4.0;
        end
        return 1024.0;
    endfunction

    always @(posedge ref_clk) begin
        real x;
        if (gathering && dut.decision === 1'b1 && lock === 1'b1) begin
            x = dut.ct_count - target_ct();
            band_bins[($abs(x) * 4.0 >= 4095.0) ? 4095 : $rtoi($abs(x) * 4.0)]++;
            sum_xs += x * (dut.decision_early ? 1.0 : -1.0);
            sum_xx += x * x;
            taken_decisions++;
            run_length = (run_length > 0 && dut.decision_early == run_sign) ? run_length + 1 : 1;
            run_sign   = dut.decision_early;
            if (run_length <= 32)
                reached[run_length]++;
        end else if (lock !== 1'b1) begin
            run_length = 0;
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // The lock window is written once after reset, as the part's start-up
    // code would: the corner's value from its decision noise, or 0 (two sign
    // changes in four) for the noiseless cases, which check the search
    task automatic write_window(input int window);
        @(negedge ref_clk);
        addr  = 4'h7;
        wdata = 16'(window);
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
        addr  = 4'h0;
    endtask

    // Reset, lock and the calibration that follows it
    task automatic cold_start(input string label);
        int taken;
        @(posedge ref_clk);
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;
        write_window((model.dclo.noise_scale > 0.0) ? `DAPLO_FIT_LOCK_WINDOW : 0);
        wait_lock(2000, taken);
        if (taken < 0)
            $fatal(1, "model_loop_tb: no lock within 2000 REF cycles of reset");
        $display("INFO %s cold start, corner %s, seed %0d, lock window %0d: lock %0d REF cycles after reset at band %0d CC %0d CF %0d CT %0d",
                 label, `DAPLO_FIT_CORNER, SEED, dut.lock_window, taken, band, cc, cf, $countones(ct));
        for (int i = 0; i < 2000 && dut.cal_busy === 1'b1; i++)
            @(posedge ref_clk);
        if (dut.cal_busy === 1'b1)
            $fatal(1, "model_loop_tb: calibration still running 2000 REF cycles after lock");
        $display("INFO %s calibration: Q %0d R %0d against the fit's %.2f and %.2f, trial offset %0d fine LSBs against %.1f",
                 label, dut.q_units, dut.r_units, `DAPLO_FIT_Q_RATIO, `DAPLO_FIT_R_RATIO,
                 dut.trial_offset, -`DAPLO_FIT_TRIAL_BIAS_FINER / `DAPLO_FIT_R_RATIO);
        repeat (100) @(posedge ref_clk);
    endtask

    // Relock from the coarse step: twice the span of the fine array either
    // way, beyond the reach of the fine probe
    task automatic coarse_relocks(output int worst, output int worst_band);
        int  updates;
        int  band_updates;
        real offset;
        worst      = 0;
        worst_band = 0;
        offset = 2.0 * 63.0 * `DAPLO_FIT_I_CF_A / (base_current() + 16.0 * `DAPLO_FIT_I_CT_A);
        for (int i = 0; i < 2; i++) begin
            relock(0.0, (i == 0) ? offset : -offset, 2000, updates, band_updates);
            worst = worse(worst, updates);
            if (band_updates != -2)
                worst_band = worse(worst_band, band_updates);
            repeat (100) @(posedge ref_clk);
        end
    endtask

    // Tracking gain over DECISIONS decisions in lock, in kHz
    task automatic measure_tracking(input string label, output real bandwidth_khz);
        real gain;
        sum_xs          = 0.0;
        sum_xx          = 0.0;
        taken_decisions = 0;
        for (int k = 1; k <= 32; k++) reached[k] = 0;
        for (int k = 0; k < 4096; k++) band_bins[k] = 0;
        gathering = 1'b1;
        for (int i = 0; i < 4 * DECISIONS && taken_decisions < DECISIONS; i++)
            @(posedge ref_clk);
        gathering = 1'b0;
        if (taken_decisions < DECISIONS)
            $fatal(1, "model_loop_tb: %0d of %0d decisions in lock", taken_decisions, DECISIONS);
        if (!(sum_xx > 0.0))
            $fatal(1, "model_loop_tb: no spread of the code in lock");
        gain          = sum_xs / sum_xx;
        bandwidth_khz = gain * (1.0e9 / T_REF) / (2.0 * dut.d) / (2.0 * 3.14159265358979) / 1.0e3;
        $display("INFO tracking %s over %0d decisions: gain %g per update, code spread %g finer units rms, D = %0d",
                 label, taken_decisions, gain, $sqrt(sum_xx / taken_decisions), dut.d);
    endtask

    initial begin
        int    updates;
        int    band_updates;
        int    worst_finer;
        int    worst_coarse;
        int    band_finer;
        int    band_coarse;
        int    outside_cases;
        int    quiet_finer;
        int    quiet_coarse;
        int    unused;
        int    seed;
        real   bandwidth_khz;
        real   bandwidth_shot_khz;
        real   band_noisy;
        real   reach;
        real   flip;
        real   sigma_units;

        seed = SEED;

        // With the fit's noise: the tracking gain and the lock band first
        cold_start("noisy");

        // Tracking at the shot floor first, then at the fit's noise, whose
        // run gives the lock band
        model.dclo.noise_scale = `DAPLO_FIT_SHOT_JITTER_S / `DAPLO_FIT_JITTER_S;
        measure_tracking("at the shot floor", bandwidth_shot_khz);
        model.dclo.noise_scale = 1.0;
        measure_tracking("at the fit's noise", bandwidth_khz);
        band_units = band_point();
        $display("INFO runs of one sign reaching 8, 10 .. 24 decisions: %0d %0d %0d %0d %0d %0d %0d %0d %0d, LOSS = %0d",
                 reached[8], reached[10], reached[12], reached[14], reached[16], reached[18],
                 reached[20], reached[22], reached[24], dut.loss_run);
        $display("INFO lock band %.2f finer units, %.1f ppm", band_units, 1e6 * band_units * finer_unit());

        // Relocks start outside the band. The relock judges first at CT 16,
        // so the flip is drawn at least a band away from it. Where the band
        // reaches the ends of the finer range no such flip exists, and the
        // finer-range relock is noise-limited.
        sigma_units = $sqrt(`DAPLO_FIT_JITTER_S * `DAPLO_FIT_JITTER_S * n) * 1e9
                    / (T_REF * finer_unit());
        reach = 15.5 - band_units;
        $display("INFO decision noise %.1f finer units against a lock band of %.2f, flips drawn %.2f units either side of CT 16 beyond the band",
                 sigma_units, band_units, (reach > 0.0) ? reach : 0.0);
        if (reach <= 0.0)
            $display("INFO finer-range relock noise-limited: the band of %.2f finer units covers CT 0.5 to 31.5 about CT 16, while one decision carries %.1f finer units of noise (sqrt(N) %.3g ns of period jitter over a finer step of %.3g ns a group)",
                     band_units, sigma_units, $sqrt(n) * `DAPLO_FIT_JITTER_S * 1e9, T_REF * finer_unit());

        // Relocks with flips drawn over the finer range outside the band,
        // then from the coarse step
        worst_finer   = 0;
        band_finer    = 0;
        outside_cases = 0;
        for (int i = 0; i < FINER_RUNS; i++) begin
            flip = $dist_uniform(seed, 50, 3150) / 100.0;
            if (reach > 0.0)
                flip = (flip < 16.0) ? 16.0 - band_units - 0.01 - (flip - 0.5) / 15.5 * reach
                                     : 16.0 + band_units + 0.01 + (flip - 16.0) / 15.5 * reach;
            relock(flip, 0.0, 2000, updates, band_updates);
            worst_finer = worse(worst_finer, updates);
            if (band_updates != -2) begin
                outside_cases++;
                band_finer = worse(band_finer, band_updates);
            end
            repeat (100) @(posedge ref_clk);
        end
        coarse_relocks(worst_coarse, band_coarse);

        // Without noise from a new cold start: a flip at every half unit
        model.dclo.noise_scale = 0.0;
        band_noisy = band_units;
        band_units = -1.0;
        cold_start("noiseless");
        quiet_finer = 0;
        for (int k = 0; k < FLIPS; k++) begin
            relock(0.5 + k * (32 / FLIPS), 0.0, 2000, updates, unused);
            quiet_finer = worse(quiet_finer, updates);
            repeat (100) @(posedge ref_clk);
        end
        coarse_relocks(quiet_coarse, unused);

        $display("relock_finer_cycles = %0d", worst_finer);
        $display("relock_coarse_cycles = %0d", worst_coarse);
        $display("relock_finer_noiseless_cycles = %0d", quiet_finer);
        $display("relock_coarse_noiseless_cycles = %0d", quiet_coarse);
        $display("lock_band_finer_units = %g", band_noisy);
        $display("relock_finer_band_cycles = %0d", band_finer);
        $display("relock_finer_band_cases = %0d", outside_cases);
        $display("relock_coarse_band_cycles = %0d", band_coarse);
        $display("relock_declared_outside_cases = %0d", declared_outside);
        $display("tracking_bw_khz = %g", bandwidth_khz);
        $display("tracking_bw_shot_khz = %g", bandwidth_shot_khz);
        $finish;
    end

endmodule
