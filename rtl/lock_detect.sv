// ----------------------------------------------------------------------------
// lock_detect.sv  lock and loss-of-lock from tracker decisions
// ----------------------------------------------------------------------------

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [6:0] window,
    input  logic       decision,
    input  logic       decision_early,
    output logic       lock,
    output logic       loss_of_lock
);

    localparam int LOSS_RUN   = 8;
    localparam int WINDOW_MAX = 64;

    logic [2:0] history;
    logic [2:0] filled;
    logic [3:0] run;

    // ------------------------------------------------------------------------
    // Sign changes in the last four decisions
    // ------------------------------------------------------------------------
    // history holds the three decisions before this one, newest in bit 0, and
    // filled marks which of them exist since enable or reset.

    logic [1:0] changes;
    logic       same_as_last;
    logic [3:0] run_next;

    assign changes = 2'(filled[0] && (history[0] != decision_early))
                   + 2'(filled[1] && (history[1] != history[0]))
                   + 2'(filled[2] && (history[2] != history[1]));

    assign same_as_last = filled[0] && (history[0] == decision_early);
    assign run_next     = !same_as_last ? 4'd1
                        : (run >= 4'(LOSS_RUN)) ? run : run + 4'd1;

    // ------------------------------------------------------------------------
    // Balance over a window of decisions
    // ------------------------------------------------------------------------
    // With a window W of 4 or more, lock needs W decisions since enable, of
    // which at most three quarters and at least one quarter read fast. Near
    // the flip a noisy decision is a coin toss, and a code outside the lock
    // band gives a majority of one sign, so W is set per corner from the
    // decision noise. A window of 0 to 3 keeps two sign changes in four.

    logic [WINDOW_MAX-1:0] recent;
    logic [6:0]            seen;
    logic [6:0]            fast;
    logic [6:0]            span;
    logic                  leaving;
    logic [6:0]            fast_next;
    logic                  use_window;
    logic                  balanced;

    assign use_window = (window >= 7'd4);
    assign span       = (window > 7'(WINDOW_MAX)) ? 7'(WINDOW_MAX) : window;
    assign leaving    = use_window && (seen >= span) && recent[span - 7'd1];
    assign fast_next  = use_window ? fast + 7'(decision_early) - 7'(leaving) : 7'd0;
    assign balanced   = (seen + 7'd1 >= span)
                     && (fast_next >= span >> 2) && (fast_next <= span - (span >> 2));

    // ------------------------------------------------------------------------
    // Lock state
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history      <= 3'b000;
            filled       <= 3'b000;
            run          <= 4'd0;
            recent       <= '0;
            seen         <= '0;
            fast         <= '0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
        end else if (!enable) begin
            history      <= 3'b000;
            filled       <= 3'b000;
            run          <= 4'd0;
            recent       <= '0;
            seen         <= '0;
            fast         <= '0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
        end else begin
            loss_of_lock <= 1'b0;
            if (decision) begin
                history <= {history[1:0], decision_early};
                filled  <= {filled[1:0], 1'b1};
                run     <= run_next;
                recent  <= {recent[WINDOW_MAX-2:0], decision_early};
                fast    <= fast_next;
                if (seen < span)
                    seen <= seen + 7'd1;
                if (lock && run_next >= 4'(LOSS_RUN)) begin
                    lock         <= 1'b0;
                    loss_of_lock <= 1'b1;
                end else if (use_window ? balanced : (changes >= 2'd2)) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
