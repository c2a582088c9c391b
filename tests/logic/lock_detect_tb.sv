// ----------------------------------------------------------------------------
// lock_detect_tb.sv  decision patterns for lock_detect
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detect_tb;

    localparam real T_REF = 3125.0;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic [6:0] window = 7'd0;
    logic decision;
    logic decision_early;
    logic lock;
    logic loss_of_lock;

    lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .window         (window),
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
    int    loss_pulses;

    task automatic start_case(input string name);
        case_name   = name;
        case_errors = 0;
        loss_pulses = 0;
        @(negedge clk);
        enable   = 1'b0;
        decision = 1'b0;
        @(negedge clk);
        enable = 1'b1;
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
    endtask

    always @(posedge clk)
        if (loss_of_lock === 1'b1)
            loss_pulses++;

    // ------------------------------------------------------------------------
    // Decision driver
    // ------------------------------------------------------------------------
    // Each decision is one strobe followed by one idle REF cycle, with a
    // garbage sign while idle so that a sign is only taken with its strobe.
    // The string holds E (fast) and L (slow), and lock_after gives the
    // expected lock state after every decision as 1 and 0.

    task automatic apply(input string signs, input string lock_after);
        for (int k = 0; k < signs.len(); k++) begin
            @(negedge clk);
            decision       = 1'b1;
            decision_early = (signs[k] == "E");
            @(negedge clk);
            decision       = 1'b0;
            decision_early = !decision_early;
            if (lock !== (lock_after[k] == "1"))
                error($sformatf("lock %b after decision %0d (%s), expected %s",
                                lock, k + 1, signs.substr(0, k), lock_after.substr(k, k)));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        passed         = 0;
        failed         = 0;
        enable         = 1'b1;
        decision       = 1'b0;
        decision_early = 1'b0;
        #1 rst_n       = 1'b0;
        #1;
        if (lock !== 1'b0 || loss_of_lock !== 1'b0) begin
            $display("FAIL reset_outputs (lock %b loss %b)", lock, loss_of_lock);
            failed++;
        end else begin
            $display("PASS reset_outputs");
            passed++;
        end
        #(T_REF) rst_n = 1'b1;

        start_case("one_change_is_not_lock");
        apply("EEEELLLL", "00000000");
        end_case();

        start_case("two_changes_in_four_lock");
        apply("EEELEL", "000011");
        end_case();

        start_case("two_changes_in_three_lock");
        apply("ELE", "001");
        end_case();

        start_case("changes_at_both_ends_of_four_lock");
        apply("ELLE", "0001");
        end_case();

        start_case("changes_spread_past_four_no_lock");
        apply("EELLLEE", "0000000");
        end_case();

        start_case("seven_of_one_sign_keep_lock");
        apply("ELELLLLLLL", "0011111111");
        if (loss_pulses != 0)
            error("loss_of_lock after seven decisions of one sign");
        end_case();

        start_case("eighth_of_one_sign_drops_lock");
        apply("LELEEEEEEEEE", "001111111100");
        if (loss_pulses != 1)
            error($sformatf("%0d loss_of_lock pulses, expected 1", loss_pulses));
        end_case();

        start_case("no_loss_pulse_without_lock");
        apply("EEEEEEEEEEEE", "000000000000");
        if (loss_pulses != 0)
            error("loss_of_lock while not locked");
        end_case();

        start_case("relock_after_loss");
        apply("ELELLLLLLLLELE", "00111111110011");
        if (loss_pulses != 1)
            error($sformatf("%0d loss_of_lock pulses, expected 1", loss_pulses));
        end_case();

        // Window of eight: lock needs eight decisions, two to six of them fast
        window = 7'd8;

        start_case("window_needs_full_window");
        apply("ELELELEL", "00000001");
        end_case();

        start_case("window_majority_is_not_lock");
        apply("EEEEEEELEEEEEEELEE", "000000000000000000");
        end_case();

        start_case("window_two_fast_of_eight_lock");
        apply("LLLLLLEE", "00000001");
        end_case();

        start_case("window_drops_oldest");
        apply("EEEEEEEELLLLLL", "00000000011111");
        end_case();

        // A code that walks in from outside the band: one sign until the
        // flip at decision 20, then a coin toss. Lock waits until three
        // quarters of the window are fast at most.
        window = 7'd16;

        start_case("window_walk_in_locks_after_entry");
        apply("EEEEEEEEEEEEEEEEEEELELLEELELLEEL", "00000000000000000000000001111111");
        end_case();

        start_case("window_at_maximum_64");
        window = 7'd100;
        apply({32{"EL"}}, {{63{"0"}}, "1"});
        end_case();

        window = 7'd0;

        $display("DONE lock_detect_tb %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
