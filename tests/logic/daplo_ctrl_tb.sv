// ----------------------------------------------------------------------------
// daplo_ctrl_tb.sv  control logic closed around the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

`include "daplo_fit.svh"

module daplo_ctrl_tb #(
    parameter int NOISELESS = 0,
    parameter int SEED      = 7
);

    localparam string CORNER        = `DAPLO_FIT_CORNER;
    localparam real   T_REF         = 3125.0;
    localparam real   JITTER_S      = NOISELESS ? 0.0 : `DAPLO_FIT_JITTER_S;
    localparam real   LEAKAGE_PER_K = 0.03;

    // Register addresses
    localparam logic [3:0] ADDR_N      = 4'h0;
    localparam logic [3:0] ADDR_WAIT   = 4'h1;
    localparam logic [3:0] ADDR_D      = 4'h2;
    localparam logic [3:0] ADDR_R      = 4'h3;
    localparam logic [3:0] ADDR_Q      = 4'h4;
    localparam logic [3:0] ADDR_LOSS   = 4'h5;
    localparam logic [3:0] ADDR_OFFSET = 4'h6;
    localparam logic [3:0] ADDR_STATUS = 4'h8;
    localparam logic [3:0] ADDR_CC     = 4'h9;
    localparam logic [3:0] ADDR_CODES  = 4'hA;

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

    logic [3:0]  addr  = 4'h0;
    logic [15:0] wdata = 16'h0;
    logic        write = 1'b0;
    logic        read  = 1'b0;
    logic [15:0] rdata;

    logic        en_reg, en_osc, trial, inj_en, arm, band;
    logic [3:0]  n;
    logic [12:0] cc;
    logic [5:0]  cf;
    logic [31:0] ct;
    logic        lock, loss_of_lock, cal_fail;

    // The analog side sees EN_REG low until the first reset has reached the
    // logic, because an unknown enable at time zero trips the model's check.
    logic        reset_seen = 1'b0;
    logic        en_reg_model;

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
        .read         (read),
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
    // Case bookkeeping
    // ------------------------------------------------------------------------

    string run_name  = NOISELESS ? {CORNER, "_noiseless"} : CORNER;
    string case_name = "none";
    int    case_errors;
    int    cases;
    int    passed;
    int    failed;
    int    reset_unknown;

    task automatic start_case(input string name);
        case_name   = {run_name, ".", name};
        case_errors = 0;
        cases++;
    endtask

    task automatic error(input string message);
        $display("ERROR %s at %0t ns: %s", case_name, $realtime, message);
        case_errors++;
    endtask

    task automatic info(input string message);
        $display("INFO %s: %s", case_name, message);
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            $display("PASS %s", case_name);
            passed++;
        end else begin
            $display("FAIL %s (%0d errors)", case_name, case_errors);
            failed++;
        end
        case_name = "none";
    endtask

    function automatic int unknown_bits(input logic [127:0] bits, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            count += (bits[i] !== 1'b0 && bits[i] !== 1'b1);
        return count;
    endfunction

    function automatic int output_unknowns();
        return unknown_bits({en_reg, en_osc, trial, inj_en, arm, band, n, cc, cf,
                             lock, loss_of_lock, cal_fail}, 35)
             + unknown_bits(ct, 32) + unknown_bits(rdata, 16);
    endfunction

    // ------------------------------------------------------------------------
    // Model arithmetic
    // ------------------------------------------------------------------------
    // The bench works out the oscillator from the same fit as the model, to
    // place the target code and to judge the locked frequency.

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

    function automatic real net_current(input logic b, input logic [12:0] c,
                                        input logic [5:0] f, input real t);
        return ((b ? `DAPLO_FIT_I_OFF1_A : `DAPLO_FIT_I_OFF0_A) + coarse_current(c)
                + f * `DAPLO_FIT_I_CF_A + t * `DAPLO_FIT_I_CT_A) * (1.0 + leakage_drift);
    endfunction

    function automatic real charge(input logic b);
        return b ? `DAPLO_FIT_Q_BAND1_C : `DAPLO_FIT_Q_BAND0_C;
    endfunction

    // Relative frequency error of N periods against REF at the present codes
    function automatic real frequency_error();
        real t_ns;
        t_ns = (charge(band) / net_current(band, cc, cf, $countones(ct))
                + `DAPLO_FIT_T_D_S) * 1e9 / (1.0 + drift);
        return T_REF / (n * t_ns) - 1.0;
    endfunction

    // Drift that places the flip of N T = T_REF at the finer code target
    function automatic real drift_for(input real target);
        real t_ns;
        t_ns = (charge(band) / net_current(band, cc, cf, target) + `DAPLO_FIT_T_D_S) * 1e9;
        return n * t_ns / T_REF - 1.0;
    endfunction

    function automatic int ct_count();
        return $countones(ct);
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Counted over the whole case: trials (ARM pulses), REF cycles with
    // injection, REF cycles with injection whose count of CKOUT edges is not
    // N, the longest time between two CKOUT edges, and changes of the
    // sequence that a case may forbid.

    int  ref_cycles;
    int  ckout_edges;
    int  trials;
    int  injected_cycles;
    int  wrong_groups;
    int  silent_cycles;
    real longest_gap_ns;
    real last_ckout_ns = -1.0;
    int  inj_drops;
    int  losses;
    int  band_changes;
    int  cc_steps;
    int  arms_while_off;
    int  nth_low_while_off;
    logic last_arm = 1'b0;
    logic last_inj = 1'b0;
    logic last_band = 1'b0;
    logic [12:0] last_cc = 13'd0;

    always @(posedge ckout) begin
        ckout_edges++;
        if (last_ckout_ns >= 0.0 && $realtime - last_ckout_ns > longest_gap_ns)
            longest_gap_ns = $realtime - last_ckout_ns;
        last_ckout_ns = $realtime;
    end

    always @(posedge ref_clk) begin
        ref_cycles++;
        if (arm === 1'b1 && last_arm !== 1'b1) begin
            trials++;
            if (en_osc !== 1'b1)
                arms_while_off++;
        end
        if (rst_n === 1'b1 && en_osc === 1'b0 && nth !== 1'b1)
            nth_low_while_off++;
        if (inj_en === 1'b1 && last_inj === 1'b1) begin
            injected_cycles++;
            if (ckout_edges == 0)
                silent_cycles++;
            if (ckout_edges != n)
                wrong_groups++;
        end
        if (last_inj === 1'b1 && inj_en !== 1'b1)
            inj_drops++;
        if (loss_of_lock === 1'b1)
            losses++;
        if (band !== last_band)
            band_changes++;
        if (inj_en === 1'b1 && last_inj === 1'b1 && cc !== last_cc)
            cc_steps++;
        ckout_edges = 0;
        last_arm  = arm;
        last_inj  = inj_en;
        last_band = band;
        last_cc   = cc;
    end

    // Rules that hold at every REF edge once reset has been applied. The
    // unknown check is a reduction, because counting bits at every edge
    // slows the long cases by a third.
    always @(negedge ref_clk) begin
        if (reset_seen && rst_n === 1'b1) begin
            if ((^{en_reg, en_osc, trial, inj_en, arm, band, n, cc, cf, ct, rdata,
                   lock, loss_of_lock, cal_fail}) === 1'bx)
                error("unknown output");
            if (trial === 1'b1 && inj_en === 1'b1)
                error("TRIAL and INJ_EN both high");
            if (en_osc === 1'b1 && en_reg !== 1'b1)
                error("EN_OSC high with EN_REG low");
            if (arm === 1'b1 && trial !== 1'b1)
                error("ARM high outside a trial");
            if (lock === 1'b1 && inj_en !== 1'b1)
                error("lock high without injection");
        end
    end

    task automatic clear_counters();
        ref_cycles      = 0;
        trials          = 0;
        injected_cycles = 0;
        wrong_groups    = 0;
        silent_cycles   = 0;
        longest_gap_ns  = 0.0;
        last_ckout_ns   = -1.0;
        inj_drops       = 0;
        losses          = 0;
        band_changes    = 0;
        cc_steps        = 0;
        arms_while_off  = 0;
        nth_low_while_off = 0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Waits up to limit REF cycles for the sequencer state, and fails the
    // case when it is not reached, so that no case waits forever
    task automatic wait_state(input logic [3:0] code, input int limit);
        int guard = 0;
        while (dut.sequencer.state !== code && guard < limit) begin
            @(posedge ref_clk);
            guard++;
        end
        if (dut.sequencer.state !== code)
            error($sformatf("sequencer state %0d not reached within %0d REF cycles", code, limit));
    endtask

    task automatic write_register(input logic [3:0] where, input logic [15:0] value);
        @(negedge ref_clk);
        addr  = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [15:0] value);
        @(negedge ref_clk);
        addr = where;
        read = 1'b1;
        @(negedge ref_clk);
        read  = 1'b0;
        value = rdata;
    endtask

    // Reset with the outputs checked for unknown bits while it is held and
    // on the first REF edge after it
    task automatic apply_reset(input real start_drift);
        int unknown;
        drift         = start_drift;
        leakage_drift = 0.0;
        standby       = 1'b0;
        // Asserted on the rising REF edge, ahead of the reset that the edge
        // fires, so no reset pulse of the oscillator is cut short
        @(posedge ref_clk);
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        unknown = output_unknowns();
        cycles(2);
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(posedge ref_clk);
        #1;
        unknown += output_unknowns();
        if (unknown != 0) begin
            error($sformatf("%0d unknown output bits after reset", unknown));
            reset_unknown += unknown;
        end
    endtask

    // Waits up to limit REF cycles for lock, returns the cycles taken or -1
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
    function automatic int update_cycles(input int ref_count, input int trial_count);
        int rest;
        rest = ref_count - 3 * trial_count;
        return trial_count + ((rest > 0) ? (rest + 1) / 2 : 0);
    endfunction

    task automatic relock_updates(input int limit, output int updates);
        int start_trials;
        int start_edge;
        int taken;
        int guard = 0;
        do begin
            @(posedge ref_clk);
            #1;
            guard++;
        end while ((dut.sequencer.state == 4'd1 || dut.sequencer.state == 4'd0) && guard < limit);
        start_trials = trials;
        start_edge   = ref_cycles;
        wait_lock(limit, taken);
        if (taken < 0) begin
            updates = -1;
            return;
        end
        updates = update_cycles(ref_cycles - start_edge, trials - start_trials);
    endtask

    task automatic cold_start(input int limit, output int taken);
        wait_lock(limit, taken);
        if (taken < 0)
            error($sformatf("no lock within %0d REF cycles", limit));
    endtask

    // The ratio calibration after a cold start steps CF and CC on purpose,
    // so the frequency is judged once it has ended
    task automatic wait_calibration();
        int guard = 0;
        while (dut.cal_busy === 1'b1 && guard < 2000) begin
            @(posedge ref_clk);
            #1;
            guard++;
        end
        if (dut.cal_busy === 1'b1)
            error("calibration still running 2000 REF cycles on");
    endtask

    task automatic check_frequency(input real limit);
        real error_now;
        wait_calibration();
        error_now = frequency_error();
        if (error_now > limit || error_now < -limit)
            error($sformatf("frequency error %g at CC %0d CF %0d CT %0d", error_now, cc, cf, ct_count()));
    endtask

    // Standby through the recentring steps, checked, then wake after off_cycles
    task automatic standby_cycle(input int off_cycles, input real new_drift);
        int ct_before_off;
        int guard;
        standby = 1'b1;
        guard = 0;
        while (en_osc === 1'b1 && guard < 64) begin
            ct_before_off = ct_count();
            @(posedge ref_clk);
            #1;
            guard++;
        end
        if (en_osc === 1'b1)
            error("EN_OSC still high 64 REF cycles after standby");
        if (ct_before_off < 12 || ct_before_off > 20)
            error($sformatf("CT %0d outside 16 +- 4 when EN_OSC fell", ct_before_off));
        cycles(2);
        if (en_reg !== 1'b0)
            error("EN_REG still high in standby");
        cycles(off_cycles);
        drift   = new_drift;
        standby = 1'b0;
    endtask

    // Moves the target code slowly, one finer unit in eight REF cycles, so
    // the tracker follows without a run that reads as loss of lock
    task automatic steer_ct(input int target, input int limit);
        real from;
        real to;
        int  span;
        int  guard = 0;
        from = drift;
        to   = drift_for(target + 0.5);
        span = 8 * ((ct_count() > target) ? ct_count() - target : target - ct_count());
        for (int i = 1; i <= span; i++) begin
            @(posedge ref_clk);
            drift = from + (to - from) * i / span;
        end
        while ((ct_count() - target > 1 || target - ct_count() > 1) && guard < limit) begin
            @(posedge ref_clk);
            #1;
            guard++;
        end
        if (guard >= limit)
            error($sformatf("CT %0d did not reach %0d", ct_count(), target));
        if (lock !== 1'b1)
            error("lock lost while the target moved");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic case_cold_start(input string name);
        int taken;
        start_case(name);
        apply_reset(0.0);
        clear_counters();
        cold_start(600, taken);
        info($sformatf("lock after %0d REF cycles, %0d trials, band %0d CC %0d CF %0d CT %0d",
                       taken, trials, band, cc, cf, ct_count()));
        if (trials > 26)
            error($sformatf("%0d trials against 24 (2 band, 13 coarse, 6 fine, 3 search)", trials));
        cycles(200);
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        if (losses != 0)
            error($sformatf("%0d losses of lock", losses));
        if (wrong_groups != 0)
            error($sformatf("%0d injected REF cycles without N CKOUT edges", wrong_groups));
        end_case();
    endtask

    // The divider presets its park while EN_OSC is low, so NTH is high then.
    // A cold start must raise EN_OSC before its first trial is armed and reach
    // injection without cal_fail.
    task automatic case_cold_start_enable();
        int enabled_at = -1;
        int injected_at = -1;
        start_case("cold_start_enables_oscillator");
        apply_reset(0.0);
        clear_counters();
        for (int i = 1; i <= 400 && injected_at < 0 && cal_fail !== 1'b1; i++) begin
            @(posedge ref_clk);
            #1;
            if (en_osc === 1'b1 && enabled_at < 0)
                enabled_at = i;
            if (inj_en === 1'b1)
                injected_at = i;
        end
        info($sformatf("EN_OSC at REF cycle %0d, INJ_EN at %0d, %0d trials, %0d armed with EN_OSC low",
                       enabled_at, injected_at, trials, arms_while_off));
        if (nth_low_while_off != 0)
            error($sformatf("NTH low with EN_OSC low in %0d REF cycles, unlike the divider",
                            nth_low_while_off));
        if (enabled_at < 0)
            error("EN_OSC never rose");
        if (arms_while_off != 0)
            error($sformatf("%0d trials armed with EN_OSC low", arms_while_off));
        if (cal_fail === 1'b1)
            error("cal_fail raised");
        if (injected_at < 0)
            error("no injection within 400 REF cycles of reset");
        end_case();
    endtask

    // DR-1: the first coarse trial at CC = 4096 is 16 times too fast or more
    task automatic case_first_trial_fast();
        int taken;
        logic seen_4096 = 1'b0;
        start_case("cold_start_from_cc_4096");
        apply_reset(0.0);
        clear_counters();
        fork
            begin
                wait_state(4'd3, 600);
                @(posedge ref_clk);
                #1;
                if (cc == 13'd4096)
                    seen_4096 = 1'b1;
            end
            cold_start(600, taken);
        join
        if (!seen_4096)
            error("the coarse SAR did not start from CC = 4096");
        if (cc >= 13'd4096)
            error($sformatf("coarse code %0d kept the MSB of a fast trial", cc));
        cycles(100);
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        info($sformatf("band %0d CC %0d CF %0d CT %0d", band, cc, cf, ct_count()));
        end_case();
    endtask

    task automatic case_standby_relock(input string name, input int ct_before,
                                       input real offset_units, input int budget);
        int taken;
        int updates;
        real step_rel;
        start_case(name);
        apply_reset(0.0);
        clear_counters();
        cold_start(600, taken);
        wait_calibration();
        cycles(40);
        if (ct_before >= 0)
            steer_ct(ct_before, 400);
        // Drift in finer units at the present codes
        step_rel = `DAPLO_FIT_I_CT_A / net_current(band, cc, cf, 16.0);
        standby_cycle(100, drift + offset_units * step_rel);
        clear_counters();
        relock_updates(400, updates);
        info($sformatf("relock in %0d update cycles (budget %0d), band %0d CC %0d CF %0d CT %0d",
                       updates, budget, band, cc, cf, ct_count()));
        if (updates < 0)
            error("no relock within 400 REF cycles");
        else if (updates > budget)
            error($sformatf("relock took %0d update cycles against %0d", updates, budget));
        cycles(100);
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        end_case();
    endtask

    task automatic case_drift_ramp();
        int taken;
        real start_drift;
        real span;
        int steps;
        logic [5:0] cf_low, cf_high;
        start_case("drift_ramp_fine_range");
        apply_reset(0.0);
        cold_start(600, taken);
        cycles(40);
        clear_counters();
        // 1.3 times the fine span, applied over 6000 REF cycles
        span = 1.3 * 63.0 * `DAPLO_FIT_I_CF_A / net_current(band, cc, cf, 16.0);
        start_drift = drift;
        steps = 6000;
        cf_low  = cf;
        cf_high = cf;
        for (int i = 1; i <= steps; i++) begin
            @(posedge ref_clk);
            drift = start_drift + span * i / steps;
            if (cf < cf_low)  cf_low = cf;
            if (cf > cf_high) cf_high = cf;
        end
        cycles(200);
        info($sformatf("CF %0d .. %0d, %0d CC steps, %0d trials, %0d silent REF cycles",
                       cf_low, cf_high, cc_steps, trials, silent_cycles));
        if (trials != 0)
            error($sformatf("%0d trials during the ramp", trials));
        if (inj_drops != 0)
            error("injection dropped during the ramp");
        if (silent_cycles != 0 || wrong_groups != 0)
            error($sformatf("%0d REF cycles without CKOUT, %0d without N edges",
                            silent_cycles, wrong_groups));
        if (cc_steps == 0)
            error("CC never stepped with injection on");
        if (lock !== 1'b1)
            error("lock not held at the end of the ramp");
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        end_case();
    endtask

    // DR-3: the part warms by 2 K while locked. Every unit current follows
    // the leakage, which moves about 3 % a kelvin (design review of the
    // architecture, DR-3). CKOUT must never pause for longer than two
    // periods, which a single trial would break.
    task automatic case_warming(input real kelvin, input real kelvin_per_s);
        int          ramp_cycles;
        int          taken;
        real         error_now;
        real         worst;
        logic [12:0] cc_before;
        logic [5:0]  cf_low, cf_high;
        start_case($sformatf("warming_%0dk", $rtoi(kelvin)));
        ramp_cycles = $rtoi(kelvin / kelvin_per_s / (T_REF * 1e-9));
        apply_reset(0.0);
        cold_start(600, taken);
        cycles(40);
        clear_counters();
        cc_before = cc;
        cf_low    = cf;
        cf_high   = cf;
        worst     = 0.0;
        for (int i = 1; i <= ramp_cycles; i++) begin
            @(posedge ref_clk);
            leakage_drift = $pow(1.0 + LEAKAGE_PER_K, kelvin * i / ramp_cycles) - 1.0;
            error_now = $abs(frequency_error());
            if (error_now > worst)  worst   = error_now;
            if (cf < cf_low)        cf_low  = cf;
            if (cf > cf_high)       cf_high = cf;
        end
        cycles(200);
        info($sformatf("%g K in %0d REF cycles, leakage %+.2f %%, CC %0d to %0d, CF %0d .. %0d, %0d trials, longest CKOUT gap %.0f ns, worst frequency error %.3g %%",
                       kelvin, ramp_cycles, 100.0 * leakage_drift, cc_before, cc, cf_low, cf_high,
                       trials, longest_gap_ns, 100.0 * worst));
        if (longest_gap_ns > 2.0 * T_REF / n)
            error($sformatf("CKOUT paused for %.0f ns", longest_gap_ns));
        if (trials != 0 || inj_drops != 0)
            error($sformatf("%0d trials and %0d drops of injection", trials, inj_drops));
        if (wrong_groups != 0)
            error($sformatf("%0d injected REF cycles without N CKOUT edges", wrong_groups));
        if (losses != 0 || lock !== 1'b1)
            error($sformatf("%0d losses of lock, lock %b at the end", losses, lock));
        check_frequency(0.002);
        end_case();
    endtask

    task automatic case_write_n();
        int taken;
        start_case("n_written_10_to_12");
        apply_reset(0.0);
        cold_start(600, taken);
        cycles(40);
        clear_counters();
        write_register(ADDR_N, 16'd12);
        @(posedge ref_clk);
        #1;
        if (lock !== 1'b0 || inj_en !== 1'b0)
            error("lock or injection kept after N was written");
        cold_start(600, taken);
        if (n !== 4'd12)
            error($sformatf("N output %0d after writing 12", n));
        info($sformatf("lock at N = 12 after %0d REF cycles, %0d trials", taken, trials));
        cycles(100);
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        if (wrong_groups > 3)
            error($sformatf("%0d injected REF cycles without N CKOUT edges", wrong_groups));
        end_case();
    endtask

    task automatic case_loss_of_lock();
        int taken;
        int guard;
        start_case("loss_of_lock_and_relock");
        apply_reset(0.0);
        cold_start(600, taken);
        cycles(40);
        clear_counters();
        drift = drift + 0.03;
        guard = 0;
        while (loss_of_lock !== 1'b1 && guard < 100) begin
            @(posedge ref_clk);
            #1;
            guard++;
        end
        if (guard >= 100)
            error("no loss of lock within 100 REF cycles of a 3 % step");
        else
            info($sformatf("loss of lock %0d REF cycles after the step", guard));
        @(posedge ref_clk);
        #1;
        if (lock !== 1'b0)
            error("lock still high after loss_of_lock");
        cold_start(600, taken);
        cycles(100);
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        end_case();
    endtask

    // DR-8: from CT* + 4 at D = 1, lock is declared within 12 REF cycles of
    // the REF edge at which the tracker takes over
    task automatic case_lock_from_offset();
        int taken;
        int start_ct;
        start_case("lock_from_ct_plus_4");
        apply_reset(0.0);
        for (int guard = 0; guard < 600 && inj_en !== 1'b1; guard++)
            @(posedge ref_clk);
        if (inj_en !== 1'b1)
            error("no injection within 600 REF cycles of reset");
        start_ct = ct_count();
        drift = drift_for(start_ct - 3.5);
        for (int guard = 0; guard < 64 && dut.tracker.enabled !== 1'b1; guard++)
            @(posedge ref_clk);
        wait_lock(40, taken);
        // wait_lock counts from the edge after the load
        info($sformatf("from CT %0d with CT* near %0d: lock after %0d REF cycles",
                       start_ct, start_ct - 4, taken + 1));
        if (taken < 0 || taken + 1 > 12)
            error($sformatf("lock after %0d REF cycles against 12", taken + 1));
        end_case();
    endtask

    // R2-1: a part locked hot in the large band is cooled until only the
    // small band reaches the target. The model's drift scales the whole
    // period, delay included, so the window in which only the small band
    // reaches is narrow at ff (about -0.975 to -0.979).
    task automatic case_cooled_band(input real cold_drift);
        int taken;
        logic hot_band;
        start_case("cooled_part_other_band");
        apply_reset(0.0);
        cold_start(600, taken);
        hot_band = band;
        cycles(40);
        clear_counters();
        drift = cold_drift;
        while (lock === 1'b1 && ref_cycles < 400)
            @(posedge ref_clk);
        if (lock === 1'b1)
            error("lock held 400 REF cycles after cooling");
        cold_start(2000, taken);
        info($sformatf("hot band %0d, cold band %0d CC %0d CF %0d, lock after %0d REF cycles",
                       hot_band, band, cc, cf, taken));
        if (band === hot_band)
            error("the band did not change");
        if (cal_fail !== 1'b0)
            error("cal_fail raised although the other band reaches");
        cycles(100);
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        end_case();
    endtask

    // R2-6: with injection on, an oscillator at half the frequency takes
    // every other REF edge with SEL low, and the edges with SEL high judge
    // two REF periods. Lock must fall within four REF cycles and come back
    // at N times REF. The tracker reads every other REF edge, so the step is
    // applied once in each of its two phases.
    task automatic case_half_frequency_in_lock();
        int  taken;
        int  guard;
        int  false_lock;
        start_case("half_frequency_in_lock");
        for (int phase = 0; phase < 2; phase++) begin
            apply_reset(0.0);
            cold_start(600, taken);
            cycles(40);
            for (guard = 0; guard < 4 && dut.tracker.read_phase !== 1'(phase); guard++)
                @(posedge ref_clk);
            clear_counters();
            drift = (1.0 + drift_for(ct_count() + 0.5)) / 2.0 - 1.0;
            guard = 0;
            while (lock === 1'b1 && guard < 64) begin
                @(posedge ref_clk);
                #1;
                guard++;
            end
            if (lock === 1'b1)
                error($sformatf("lock held 64 REF cycles at half the frequency (tracker phase %0d)", phase));
            else if (guard > 4)
                error($sformatf("lock fell %0d REF cycles after the step, not at the first edge with SEL low (tracker phase %0d)",
                                guard, phase));
            false_lock = 0;
            for (int i = 0; i < 600 && !(lock === 1'b1 && frequency_error() > -0.01); i++) begin
                @(posedge ref_clk);
                #1;
                if (lock === 1'b1 && frequency_error() < -0.01)
                    false_lock++;
            end
            info($sformatf("tracker phase %0d: lock high for %0d REF cycles after the step, then %0d REF cycles of lock at the wrong frequency, CC %0d CF %0d CT %0d",
                           phase, guard, false_lock, cc, cf, ct_count()));
            if (false_lock != 0)
                error($sformatf("lock reported at %.1f %% of the frequency", 100.0 * (1.0 + frequency_error())));
            cycles(100);
            check_frequency(NOISELESS ? 0.0005 : 0.002);
        end
        end_case();
    endtask

    // R2-6: standby, then a wake at half the frequency. The relock probes
    // are trials, which read slow at half the frequency, so the sequencer
    // must calibrate again and never report lock at the wrong frequency.
    task automatic case_relock_half_frequency();
        int taken;
        int false_lock;
        start_case("relock_half_frequency");
        apply_reset(0.0);
        cold_start(600, taken);
        cycles(40);
        standby_cycle(100, -0.5);
        clear_counters();
        false_lock = 0;
        for (int i = 0; i < 1000 && lock !== 1'b1; i++) begin
            @(posedge ref_clk);
            #1;
        end
        if (lock !== 1'b1)
            error("no lock within 1000 REF cycles of the wake");
        for (int i = 0; i < 200; i++) begin
            @(posedge ref_clk);
            #1;
            if (lock === 1'b1 && $abs(frequency_error()) > 0.01)
                false_lock++;
        end
        info($sformatf("%0d trials, band %0d CC %0d CF %0d CT %0d, %0d REF cycles of lock at the wrong frequency",
                       trials, band, cc, cf, ct_count(), false_lock));
        if (false_lock != 0)
            error($sformatf("lock reported at %.1f %% of the frequency", 100.0 * (1.0 + frequency_error())));
        check_frequency(NOISELESS ? 0.0005 : 0.002);
        end_case();
    endtask

    task automatic case_cal_fail();
        int guard;
        start_case("cal_fail_out_of_reach");
        apply_reset(-0.9999);
        clear_counters();
        guard = 0;
        while (cal_fail !== 1'b1 && guard < 400) begin
            @(posedge ref_clk);
            #1;
            guard++;
        end
        info($sformatf("cal_fail after %0d REF cycles and %0d trials", guard, trials));
        if (cal_fail !== 1'b1)
            error("cal_fail not raised within 400 REF cycles");
        clear_counters();
        cycles(50);
        if (trials != 0 || en_osc !== 1'b0 || lock !== 1'b0)
            error("the sequencer did not stop after cal_fail");

        // A write of N restarts the calibration once the target is in reach
        drift = 0.0;
        write_register(ADDR_N, 16'd10);
        cold_start(600, guard);
        if (cal_fail !== 1'b0)
            error("cal_fail kept after a new calibration locked");
        end_case();
    endtask

    // Reset values, read back of written values, a refused N, and the status
    // and code registers against the outputs in lock
    task automatic case_register_map();
        int taken;
        logic [15:0] value;
        logic [15:0] expected [6];
        start_case("register_map");
        apply_reset(0.0);
        expected = '{16'd10, 16'd64, 16'd1, 16'd6, 16'd5, 16'd31};
        for (int i = 0; i < 6; i++) begin
            read_register(4'(i), value);
            if (value !== expected[i])
                error($sformatf("register %0d reads %0d after reset, not %0d", i, value, expected[i]));
        end
        write_register(ADDR_D, 16'd3);
        write_register(ADDR_R, 16'd6);
        write_register(ADDR_Q, 16'd14);
        write_register(ADDR_LOSS, 16'd20);
        write_register(ADDR_N, 16'd13);
        expected = '{16'd10, 16'd64, 16'd3, 16'd6, 16'd14, 16'd20};
        for (int i = 0; i < 6; i++) begin
            read_register(4'(i), value);
            if (value !== expected[i])
                error($sformatf("register %0d reads %0d after a write, not %0d", i, value, expected[i]));
        end
        apply_reset(0.0);
        cold_start(600, taken);
        read_register(ADDR_STATUS, value);
        // The calibration runs for some 400 REF cycles after the first lock
        if (value[8:0] !== {dut.offset_valid, inj_en, band, cal_fail, lock, 4'd7}
            || value[15:10] !== 6'd0 || value[9] !== 1'b1)
            error($sformatf("STATUS reads %h in lock", value));
        read_register(ADDR_CC, value);
        if (value !== {3'd0, cc})
            error($sformatf("CC reads %0d against %0d", value, cc));
        read_register(ADDR_CODES, value);
        if (value[5:0] !== cf)
            error($sformatf("CF reads %0d against %0d", value[5:0], cf));
        end_case();
    endtask

    // Standby in the middle of the coarse SAR keeps the codes, and the wake
    // runs a whole calibration because none had finished
    task automatic case_standby_in_calibration();
        int taken;
        start_case("standby_during_coarse_sar");
        apply_reset(0.0);
        wait_state(4'd3, 600);
        cycles(10);
        standby = 1'b1;
        cycles(6);
        if (en_osc !== 1'b0 || en_reg !== 1'b0 || trial !== 1'b0)
            error("the oscillator or regulator stayed on in standby");
        cycles(50);
        standby = 1'b0;
        clear_counters();
        cold_start(600, taken);
        if (trials < 20)
            error($sformatf("only %0d trials after a standby that cut the calibration", trials));
        cycles(100);
        check_frequency(0.0005);
        end_case();
    endtask

    // LA-6 and RP-3: the cold start forms Q, R and the trial offset from
    // tracked mean codes, each within one unit of the fit. The offset is in
    // fine LSBs, the trial bias in finer units over R, with the opposite sign.
    task automatic case_ratios();
        int   taken;
        int   q_found;
        int   r_found;
        int   offset_found;
        real  offset_expected;
        start_case("ratios_at_cold_start");
        apply_reset(0.0);
        clear_counters();
        cold_start(600, taken);
        wait_calibration();
        q_found         = dut.q_units;
        r_found         = dut.r_units;
        offset_found    = dut.trial_offset;
        offset_expected = -`DAPLO_FIT_TRIAL_BIAS_FINER / `DAPLO_FIT_R_RATIO;
        if (offset_expected < -64.0)
            offset_expected = -64.0;
        info($sformatf("Q %0d R %0d against the fit's %.2f and %.2f, trial offset %0d fine LSBs against %.1f, %0d REF cycles from lock to the end of calibration",
                       q_found, r_found, `DAPLO_FIT_Q_RATIO, `DAPLO_FIT_R_RATIO,
                       offset_found, offset_expected, ref_cycles - taken));
        if ($abs(q_found - `DAPLO_FIT_Q_RATIO) > 1.0)
            error($sformatf("Q %0d is more than one from %.2f", q_found, `DAPLO_FIT_Q_RATIO));
        if ($abs(r_found - `DAPLO_FIT_R_RATIO) > 1.0)
            error($sformatf("R %0d is more than one from %.2f", r_found, `DAPLO_FIT_R_RATIO));
        if ($abs(offset_found - offset_expected) > 1.0)
            error($sformatf("trial offset %0d is more than one from %.1f", offset_found, offset_expected));
        if (dut.offset_valid !== 1'b1)
            error("no valid offset after the calibration");
        end_case();
    endtask

    // FC-7: at the fit's decision noise the LOSS rule must hold lock, and
    // must still catch a real loss. A loss rule of L passes a run of signs
    // with repeat probability q about once in 1 / ((1 - q) q^(L-1))
    // decisions, and that interval must exceed an hour at 160000 decisions a
    // second. A LOSS register value can be given with +loss=VALUE.
    task automatic case_no_false_loss(input int decisions);
        int  taken;
        int  guard;
        int  counted;
        int  repeats;
        int  loss_rule;
        real repeat_rate;
        real hours;
        logic previous;
        start_case($sformatf("no_false_loss_%0d_decisions", decisions));
        apply_reset(0.0);
        if ($value$plusargs("loss=%d", loss_rule))
            write_register(ADDR_LOSS, 16'(loss_rule));
        cold_start(600, taken);
        wait_calibration();
        clear_counters();
        counted = 0;
        repeats = 0;
        guard = 0;
        while (counted < decisions && guard < 8 * decisions) begin
            @(posedge ref_clk);
            guard++;
            if (dut.decision === 1'b1 && dut.lock_enable === 1'b1) begin
                if (counted > 0 && dut.decision_early === previous)
                    repeats++;
                previous = dut.decision_early;
                counted++;
            end
        end
        if (counted < decisions)
            error($sformatf("%0d of %0d decisions in %0d REF cycles", counted, decisions, guard));
        repeat_rate = (repeats + 0.5) / decisions;
        hours = 1.0 / ((1.0 - repeat_rate) * $pow(repeat_rate, dut.loss_run - 1))
              / 160000.0 / 3600.0;
        info($sformatf("LOSS = %0d: %0d losses in %0d decisions, repeat rate %.3f, a false loss about every %.3g hours (estimate)",
                       dut.loss_run, losses, decisions, repeat_rate, hours));
        if (losses != 0)
            error($sformatf("%0d false losses of lock", losses));
        if (hours < 1.0)
            error($sformatf("a false loss about every %.3g hours", hours));
        check_frequency(0.002);

        // A real loss: 3 % slow at once
        drift = drift - 0.03;
        guard = 0;
        while (loss_of_lock !== 1'b1 && guard < 2 * dut.loss_run + 8) begin
            @(posedge ref_clk);
            #1;
            guard++;
        end
        if (loss_of_lock !== 1'b1)
            error($sformatf("a 3 %% step not reported within %0d REF cycles", 2 * dut.loss_run + 8));
        end_case();
    endtask

    // Standby in FAIL keeps cal_fail, and only a write of N restarts
    task automatic case_standby_in_fail();
        int guard;
        start_case("standby_in_fail");
        apply_reset(-0.9999);
        guard = 0;
        while (cal_fail !== 1'b1 && guard < 400) begin
            @(posedge ref_clk);
            #1;
            guard++;
        end
        standby = 1'b1;
        cycles(6);
        if (en_reg !== 1'b0)
            error("EN_REG high in standby after cal_fail");
        if (cal_fail !== 1'b1)
            error("standby cleared cal_fail");
        standby = 1'b0;
        clear_counters();
        cycles(100);
        if (cal_fail !== 1'b1 || trials != 0)
            error($sformatf("cal_fail %b and %0d trials after the wake", cal_fail, trials));
        end_case();
    endtask

    // Standby while a relock runs the coarse SAR leaves CC half found, so the
    // wake must calibrate from the band choice
    task automatic case_standby_in_relock_sar();
        int taken;
        real step_rel;
        start_case("standby_during_relock_coarse_sar");
        apply_reset(0.0);
        cold_start(600, taken);
        wait_calibration();
        cycles(40);
        step_rel = `DAPLO_FIT_I_CT_A / net_current(band, cc, cf, 16.0);
        standby_cycle(100, drift - 1000.0 * step_rel);
        wait_state(4'd3, 600);
        cycles(10);
        standby = 1'b1;
        cycles(6);
        if (en_osc !== 1'b0 || en_reg !== 1'b0)
            error("the oscillator or regulator stayed on in standby");
        if (dut.sequencer.calibrated !== 1'b0)
            error("calibrated kept with a half-found CC");
        cycles(50);
        standby = 1'b0;
        clear_counters();
        cold_start(600, taken);
        if (trials < 20)
            error($sformatf("only %0d trials after a standby that cut the relock", trials));
        check_frequency(0.0005);
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    string only;

    initial begin
        cases         = 0;
        passed        = 0;
        failed        = 0;
        reset_unknown = 0;
        $display("INFO run %s, seed %0d, period jitter %g s", run_name, SEED, JITTER_S);

        // +case=NAME runs one case of the corner's list alone
        if ($value$plusargs("case=%s", only)) begin
            if (only == "cold_start_enables_oscillator")
                case_cold_start_enable();
            else if (only == "cold_start")
                case_cold_start("cold_start");
            else if (only == "ratios_at_cold_start")
                case_ratios();
            else if (only == "no_false_loss_1000_decisions")
                case_no_false_loss(1000);
            else if (only == "drift_ramp_fine_range")
                case_drift_ramp();
            else
                $fatal(1, "daplo_ctrl_tb: no case %s", only);
        end else if (NOISELESS) begin
            case_cold_start("cold_start");
            case_ratios();
            case_standby_relock("standby_relock", -1, 0.0, 10);
            case_standby_relock("relock_finer_range", -1, 6.0, 10);
            case_standby_relock("relock_coarse_step", -1, -1000.0, 32);
            case_standby_relock("standby_from_ct_2", 2, 3.0, 10);
            case_standby_relock("standby_from_ct_30", 30, -3.0, 10);
            case_drift_ramp();
            case_write_n();
            case_loss_of_lock();
            case_lock_from_offset();
            case_cal_fail();
            case_relock_half_frequency();
            case_half_frequency_in_lock();
            case_standby_in_calibration();
            case_standby_in_relock_sar();
            case_standby_in_fail();
            case_register_map();
            case_cold_start_enable();
        end else if (CORNER == "ff") begin
            case_first_trial_fast();
            case_ratios();
            case_cooled_band(-0.977);
            case_drift_ramp();
            case_warming(2.0, 5.0);
            case_cold_start_enable();
        end else begin
            case_cold_start("cold_start");
            case_ratios();
            case_no_false_loss(1000);
            case_drift_ramp();
            case_warming(2.0, 5.0);
            case_cold_start_enable();
        end

        $display("INFO %s: %0d cases, %0d passed, %0d failed, %0d unknown outputs after reset",
                 run_name, cases, passed, failed, reset_unknown);
        $display("RESET %s %0d", run_name, reset_unknown);
        $display("DONE daplo_ctrl_tb %s", run_name);
        $finish;
    end

endmodule
