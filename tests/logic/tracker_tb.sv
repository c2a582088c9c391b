// ----------------------------------------------------------------------------
// tracker_tb.sv  self-checking testbench of tracker and lock_detect
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tracker_tb;

    localparam real T_REF      = 3125.0;
    localparam real F_REF      = 320.0e3;
    localparam int  N_DIVIDE   = 10;
    localparam real FINER_STEP = 0.0015;
    localparam real BBPD_DELAY = 5.0;
    localparam int  MAX_EDGES  = 2000;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n;
    logic        enable;
    logic        early;
    logic [5:0]  ct_start;
    logic [3:0]  d;
    logic [5:0]  ct_count;
    logic [31:0] ct;
    logic        decision;
    logic        decision_early;
    logic        at_low;
    logic        at_high;
    logic        lock;
    logic        loss_of_lock;

    tracker tracker (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .early          (early),
        .ct_start       (ct_start),
        .d              (d),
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
        .enable         (enable),
        .window         (7'd0),
        .decision       (decision),
        .decision_early (decision_early),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock)
    );

    always #(T_REF / 2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

    string case_name = "none";
    int    case_errors;
    int    passed;
    int    failed;

    task automatic start_case(input string name);
        case_name   = name;
        case_errors = 0;
    endtask

    task automatic error(input string message);
        $display("ERROR %s at %0t: %s", case_name, $time, message);
        case_errors++;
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

    // ------------------------------------------------------------------------
    // EARLY sources
    // ------------------------------------------------------------------------
    // In OSCILLATOR mode the BBPD result taken at a REF edge judges the code
    // that was applied during the REF cycle ending at that edge, and reaches
    // the logic BBPD_DELAY later. In FORCED mode the bench drives EARLY.

    typedef enum {FORCED, OSCILLATOR} source_t;

    source_t source = FORCED;
    logic    early_forced = 1'b0;
    logic    early_bbpd = 1'b0;
    real     target_code = 12.5;

    function automatic int ones(input logic [31:0] bits);
        int count = 0;
        for (int i = 0; i < 32; i++)
            count += (bits[i] === 1'b1);
        return count;
    endfunction

    function automatic logic oscillator_fast(input int code);
        real f_osc;
        real t_nth;
        f_osc = N_DIVIDE * F_REF * (1.0 + FINER_STEP * (code - target_code));
        t_nth = N_DIVIDE / f_osc;
        return t_nth < 1.0 / F_REF;
    endfunction

    always @(posedge clk)
        early_bbpd <= #(BBPD_DELAY) oscillator_fast(ones(ct));

    assign early = (source == OSCILLATOR) ? early_bbpd : early_forced;

    // ------------------------------------------------------------------------
    // Edge counter and load edge
    // ------------------------------------------------------------------------

    int edge_count = 0;
    int load_edge = -1;

    always @(posedge clk) begin
        edge_count <= edge_count + 1;
        if (tracker.load && rst_n === 1'b1)
            load_edge <= edge_count + 1;
    end

    // ------------------------------------------------------------------------
    // Checks at every REF edge
    // ------------------------------------------------------------------------

    logic [31:0] ct_expected;
    int          decision_count = 0;
    int          decision_edge [$];
    int          run_length = 0;
    logic        last_sign = 1'b0;
    logic        run_valid = 1'b0;
    logic        expect_loss = 1'b0;
    logic        check_stale = 1'b0;
    int          loss_count = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            for (int i = 0; i < 32; i++)
                ct_expected[i] = (i < ct_count);
            if (ct !== ct_expected)
                error($sformatf("ct %h is not the thermometer of %0d", ct, ct_count));
            if (ct_count > 6'd32)
                error($sformatf("ct_count %0d above 32", ct_count));
            if (unknown_bits() != 0)
                error("unknown output while running");

            // decisions judge the present code
            if (decision === 1'b1 && check_stale
                    && decision_early !== oscillator_fast(ones(ct)))
                error($sformatf("decision %0b on code %0d is stale", decision_early, ones(ct)));

            // loss-of-lock reference
            if (loss_of_lock === 1'b1) begin
                loss_count++;
                if (!expect_loss)
                    error("loss_of_lock without eight decisions of one sign");
            end else if (expect_loss) begin
                error("eight decisions of one sign did not pulse loss_of_lock");
            end
            if (expect_loss && lock !== 1'b0)
                error("lock held after loss_of_lock");
            expect_loss = 1'b0;

            if (decision === 1'b1 && enable === 1'b1) begin
                decision_count++;
                decision_edge.push_back(edge_count + 1);
                run_length = (run_valid && decision_early == last_sign) ? run_length + 1 : 1;
                last_sign  = decision_early;
                run_valid  = 1'b1;
                if (lock === 1'b1 && run_length == 8)
                    expect_loss = 1'b1;
            end
        end

        if (enable !== 1'b1 || rst_n !== 1'b1) begin
            run_valid  = 1'b0;
            run_length = 0;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    // Inputs change at the falling edge of REF, away from the sampling edge.

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic begin_tracking(input int start, input int window);
        @(negedge clk);
        enable   = 1'b0;
        @(negedge clk);
        ct_start = 6'(start);
        d        = 4'(window);
        enable   = 1'b1;
        decision_count = 0;
        decision_edge.delete();
        wait_edges(1);
        if (load_edge != edge_count)
            error("enable did not load ct_start at the next edge");
        if (ct_count != 6'(start))
            error($sformatf("loaded %0d, expected %0d", ct_count, start));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    function automatic int unknown_bits();
        logic [43:0] outputs;
        int          count = 0;
        outputs = {ct_count, ct, decision, decision_early, at_low, at_high, lock, loss_of_lock};
        foreach (outputs[i])
            count += (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
        return count;
    endfunction

    task automatic case_reset();
        int unknown;
        start_case("reset_known_outputs");
        unknown = 0;

        // inputs known, reset asserted after time zero so that it is an edge
        enable       = 1'b1;
        early_forced = 1'b1;
        ct_start     = 6'd9;
        d            = 4'd1;
        #1 rst_n     = 1'b0;
        #1;
        unknown += unknown_bits();
        if (ct_count !== 6'd16)
            error("reset count is not 16");

        wait_edges(2);
        unknown += unknown_bits();
        rst_n = 1'b1;
        #1;
        unknown += unknown_bits();

        for (int i = 0; i < 6; i++) begin
            wait_edges(1);
            unknown += unknown_bits();
            if (i == 0 && ct_count !== 6'd9)
                error("ct_start not loaded at the first edge after reset");
        end

        $display("INFO reset unknown output bits: %0d", unknown);
        if (unknown != 0)
            error($sformatf("%0d unknown output bits after reset", unknown));
        end_case();
    endtask

    task automatic case_fast_walks_down();
        start_case("fast_walks_down_and_saturates");
        source       = FORCED;
        early_forced = 1'b1;
        check_stale  = 1'b0;
        begin_tracking(16, 1);

        // one step every two REF cycles, none between
        for (int k = 1; k <= 16; k++) begin
            wait_edges(1);
            if (ct_count != 6'(17 - k))
                error($sformatf("count %0d between decisions, expected %0d", ct_count, 17 - k));
            wait_edges(1);
            if (ct_count != 6'(16 - k))
                error($sformatf("count %0d after decision %0d", ct_count, k));
            if (at_low)
                error("at_low before the count tried to leave 0");
        end

        wait_edges(2);
        if (ct_count != 6'd0 || !at_low)
            error($sformatf("no saturation at 0 (count %0d, at_low %b)", ct_count, at_low));
        wait_edges(8);
        if (ct_count != 6'd0 || !at_low || at_high)
            error("count or flags moved while saturated at 0");

        for (int k = 1; k < decision_edge.size(); k++)
            if (decision_edge[k] - decision_edge[k - 1] != 2)
                error($sformatf("decisions %0d edges apart", decision_edge[k] - decision_edge[k - 1]));
        if (decision_edge.size() != 21)
            error($sformatf("%0d decisions in 42 edges, expected 21", decision_edge.size()));
        end_case();
    endtask

    task automatic case_slow_walks_up();
        start_case("slow_walks_up_and_saturates");
        source       = FORCED;
        early_forced = 1'b0;
        check_stale  = 1'b0;
        begin_tracking(28, 1);
        wait_edges(8);
        if (ct_count != 6'd32 || at_high)
            error($sformatf("count %0d at_high %b after four slow decisions", ct_count, at_high));
        wait_edges(2);
        if (ct_count != 6'd32 || !at_high)
            error("no saturation at 32");

        // one fast decision leaves the top and clears at_high
        early_forced = 1'b1;
        wait_edges(2);
        if (ct_count != 6'd31 || at_high)
            error($sformatf("count %0d at_high %b after a fast decision", ct_count, at_high));
        end_case();
    endtask

    task automatic case_dither_lock();
        int lock_edge;
        start_case("dither_lock_within_12_ref_cycles");
        source      = OSCILLATOR;
        target_code = 12.5;
        check_stale = 1'b1;
        begin_tracking(16, 1);

        lock_edge = -1;
        for (int i = 1; i <= 40; i++) begin
            wait_edges(1);
            if (lock && lock_edge < 0)
                lock_edge = edge_count - load_edge;
        end
        $display("INFO lock %0d REF cycles after the load from CT* + 4", lock_edge);
        if (lock_edge < 0 || lock_edge > 12)
            error($sformatf("lock after %0d REF cycles, limit 12", lock_edge));

        for (int i = 0; i < 40; i++) begin
            wait_edges(1);
            if (!lock)
                error("lock dropped while dithering");
            if (ct_count < 6'd12 || ct_count > 6'd13)
                error($sformatf("dither left 12..13 at %0d", ct_count));
        end
        if (loss_count != 0)
            error("loss_of_lock while dithering");
        end_case();
    endtask

    task automatic case_window_of_three();
        int first;
        start_case("d3_steps_every_three_updates");
        source       = FORCED;
        early_forced = 1'b1;
        check_stale  = 1'b0;
        begin_tracking(20, 3);
        first = load_edge;

        for (int k = 1; k <= 4; k++) begin
            wait_edges(5);
            if (ct_count != 6'(21 - k))
                error($sformatf("count %0d before step %0d", ct_count, k));
            wait_edges(1);
            if (ct_count != 6'(20 - k))
                error($sformatf("count %0d after step %0d", ct_count, k));
        end
        foreach (decision_edge[k])
            if (decision_edge[k] - first != 6 * (k + 1))
                error($sformatf("decision %0d at edge %0d after load", k, decision_edge[k] - first));
        if (decision_edge.size() != 4)
            error($sformatf("%0d decisions in 24 edges, expected 4", decision_edge.size()));
        end_case();
    endtask

    task automatic case_window_majority();
        logic pattern [6] = '{1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
        start_case("d3_majority_of_three");
        source      = FORCED;
        check_stale = 1'b0;
        early_forced = pattern[0];
        begin_tracking(20, 3);

        // E L E steps down, L L E steps up
        for (int k = 0; k < 6; k++) begin
            early_forced = pattern[k];
            wait_edges(2);
        end
        if (decision_edge.size() != 2)
            error($sformatf("%0d decisions, expected 2", decision_edge.size()));
        if (ct_count != 6'd20)
            error($sformatf("count %0d after a down and an up step, expected 20", ct_count));
        end_case();
    endtask

    task automatic case_window_tie();
        start_case("d2_tie_takes_no_step");
        source      = FORCED;
        check_stale = 1'b0;
        early_forced = 1'b1;
        begin_tracking(20, 2);
        for (int k = 0; k < 12; k++) begin
            early_forced = k[0];
            wait_edges(2);
        end
        if (decision_edge.size() != 0 || ct_count != 6'd20)
            error($sformatf("%0d decisions and count %0d on ties", decision_edge.size(), ct_count));
        end_case();
    endtask

    task automatic case_loss_of_lock();
        int loss_edge;
        int losses_before;
        start_case("eight_of_one_sign_drop_lock");
        source      = OSCILLATOR;
        target_code = 12.5;
        check_stale = 1'b1;
        begin_tracking(14, 1);
        wait_edges(16);
        if (!lock)
            error("no lock before the drift");

        // a drift of ten finer steps forces a run of fast decisions
        losses_before = loss_count;
        target_code   = 2.5;
        loss_edge     = -1;
        for (int i = 0; i < 30; i++) begin
            wait_edges(1);
            if (loss_of_lock && loss_edge < 0) begin
                loss_edge = edge_count;
                if (lock)
                    error("lock high with loss_of_lock");
            end
            if (loss_edge < 0 && !lock)
                error("lock dropped before eight decisions of one sign");
        end
        if (loss_count - losses_before != 1)
            error($sformatf("%0d loss_of_lock pulses, expected 1", loss_count - losses_before));
        end_case();
    endtask

    task automatic case_enable_reload();
        start_case("enable_reloads_and_clears_lock");
        source      = OSCILLATOR;
        target_code = 12.5;
        check_stale = 1'b1;
        begin_tracking(13, 1);
        wait_edges(12);
        if (!lock)
            error("no lock at the target");
        @(negedge clk);
        enable = 1'b0;
        wait_edges(1);
        if (lock)
            error("lock held with enable low");
        if (ct_count != 6'd12 && ct_count != 6'd13)
            error("count moved with enable low");
        wait_edges(3);
        if (decision_edge.size() != 0 && decision_edge[$] > edge_count - 3)
            error("decision taken with enable low");
        check_stale = 1'b0;
        begin_tracking(30, 1);
        if (lock)
            error("lock carried across enable");
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        passed = 0;
        failed = 0;
        case_reset();
        case_fast_walks_down();
        case_slow_walks_up();
        case_dither_lock();
        case_window_of_three();
        case_window_majority();
        case_window_tie();
        case_loss_of_lock();
        case_enable_reload();
        $display("DONE tracker_tb %0d passed, %0d failed", passed, failed);
        $finish;
    end

    // stop a hung case by edge count
    always @(posedge clk)
        if (edge_count > MAX_EDGES) begin
            $display("FAIL %s (edge limit %0d reached)", case_name, MAX_EDGES);
            $finish;
        end

endmodule
