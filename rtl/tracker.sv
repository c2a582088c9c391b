// ----------------------------------------------------------------------------
// tracker.sv  bang-bang tracker of the finer thermometer array
// ----------------------------------------------------------------------------

module tracker #(
    parameter int RESET_COUNT = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        primed = 1'b0,
    input  logic        early,
    input  logic [5:0]  ct_start,
    input  logic [3:0]  d,
    output logic [5:0]  ct_count,
    output logic [31:0] ct,
    output logic        decision,
    output logic        decision_early,
    output logic        at_low,
    output logic        at_high
);

    localparam logic [5:0] TOP = 6'd32;

    logic              enabled;
    logic              reload;
    logic              read_phase;
    logic [3:0]        tally;
    logic signed [4:0] balance;

    // ------------------------------------------------------------------------
    // Update cycle
    // ------------------------------------------------------------------------
    // EARLY is read on every second REF edge after a load. The BBPD result
    // read at that edge was taken one edge earlier, on an oscillator group
    // that ran wholly on the present code, so no decision rests on a code
    // that has already been replaced. A primed load brings a code that has
    // been in force with injection for a REF cycle already, and EARLY is
    // read at the first edge after it.

    logic              load;
    logic              sample;
    logic [3:0]        needed;
    logic [3:0]        tally_next;
    logic signed [4:0] balance_next;
    logic              window_done;
    logic              step_down;
    logic              step_up;

    assign load         = reload || (enable && !enabled);
    assign sample       = enable && !load && read_phase;
    assign needed       = (d == 4'd0) ? 4'd1 : d;
    assign tally_next   = tally + 4'd1;
    assign balance_next = early ? balance + 5'sd1 : balance - 5'sd1;
    assign window_done  = sample && (tally_next >= needed);

    // decision is high in the REF cycle whose closing edge takes the step, so
    // lock_detect registers the same decision at the same edge as ct_count.
    assign decision       = window_done && (balance_next != 5'sd0);
    assign decision_early = !balance_next[4];

    assign step_down = decision && decision_early;
    assign step_up   = decision && !decision_early;

    // ------------------------------------------------------------------------
    // Phase and decision window
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled    <= 1'b0;
            reload     <= 1'b1;
            read_phase <= 1'b0;
            tally      <= 4'd0;
            balance    <= 5'sd0;
        end else begin
            enabled <= enable;
            reload  <= 1'b0;
            if (!enable || load) begin
                read_phase <= enable && primed;
                tally      <= 4'd0;
                balance    <= 5'sd0;
            end else begin
                read_phase <= !read_phase;
                if (window_done) begin
                    tally   <= 4'd0;
                    balance <= 5'sd0;
                end else if (sample) begin
                    tally   <= tally_next;
                    balance <= balance_next;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Thermometer count
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ct_count <= 6'(RESET_COUNT);
            at_low   <= 1'b0;
            at_high  <= 1'b0;
        end else if (load) begin
            ct_count <= (ct_start > TOP) ? TOP : ct_start;
            at_low   <= 1'b0;
            at_high  <= 1'b0;
        end else if (step_down) begin
            if (ct_count == 6'd0) begin
                at_low <= 1'b1;
            end else begin
                ct_count <= ct_count - 6'd1;
                at_high  <= 1'b0;
            end
        end else if (step_up) begin
            if (ct_count >= TOP) begin
                at_high <= 1'b1;
            end else begin
                ct_count <= ct_count + 6'd1;
                at_low   <= 1'b0;
            end
        end
    end

    always_comb begin
        for (int i = 0; i < 32; i++)
            ct[i] = (6'(i) < ct_count);
    end

endmodule
