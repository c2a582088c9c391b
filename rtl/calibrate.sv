// ----------------------------------------------------------------------------
// calibrate.sv  unit ratios and trial offset from tracked codes
// ----------------------------------------------------------------------------

module calibrate (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               start,
    input  logic               abort,
    input  logic [5:0]         search_ct,

    input  logic               decision,
    input  logic               locked,
    input  logic [5:0]         ct_count,
    input  logic [5:0]         cf,
    input  logic [12:0]        cc,
    input  logic [3:0]         r_units,

    output logic               busy,
    output logic               hold_steps,
    output logic               step_request,
    output logic [5:0]         step_cf,
    output logic [12:0]        step_cc,
    output logic [5:0]         step_ct,
    input  logic               step_taken,

    output logic               done,
    output logic [3:0]         r_found,
    output logic [4:0]         q_found,
    output logic signed [6:0]  offset_found
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        SETTLE_A = 3'd1,
        SUM_A    = 3'd2,
        SETTLE_B = 3'd3,
        SUM_B    = 3'd4,
        SETTLE_C = 3'd5,
        SUM_C    = 3'd6,
        STEPPING = 3'd7
    } phase_t;

    // Decisions let pass before a mean is taken, and decisions in a mean.
    // The first wait also covers the walk of the tracker from the trial
    // result to the injected flip, which is the trial bias itself.
    localparam logic [5:0] SETTLE_FIRST = 6'd32;
    localparam logic [5:0] SETTLE_NEXT  = 6'd12;
    localparam logic [5:0] SUM_COUNT    = 6'd48;
    localparam int         B_STEP       = 2;

    localparam int         RATIO_LOW    = 3;
    localparam int         RATIO_HIGH   = 8;
    localparam int         Q_GUESS      = 5;
    localparam int         CT_CENTRE    = 16;

    phase_t             phase;
    phase_t             after_step;
    logic [5:0]         count;
    logic [10:0]        sum;
    logic [10:0]        sum_a;
    logic [10:0]        sum_b;
    logic [5:0]         start_ct;
    logic [5:0]         start_cf;
    logic [12:0]        start_cc;
    logic [5:0]         cf_a;
    logic [12:0]        cc_a;
    logic               b_up;
    logic               c_up;
    logic [3:0]         c_fine;
    logic [3:0]         ratio_r;
    logic               finishing;
    logic [1:0]         restarts;

    assign busy       = (phase != IDLE) || finishing || done;
    assign hold_steps = (phase == SUM_B) || (phase == SUM_C)
                     || (phase == SETTLE_B) || (phase == SETTLE_C);

    // ------------------------------------------------------------------------
    // Arithmetic on the sums
    // ------------------------------------------------------------------------
    // Each quotient is the integer j that brings j times the unit times
    // SUM_COUNT nearest the difference of two sums, found by trying every j
    // in range.

    function automatic logic signed [5:0] nearest_multiple(input logic signed [13:0] value,
                                                          input logic [3:0] unit,
                                                          input int limit);
        logic signed [5:0]  best;
        logic signed [14:0] best_error;
        logic signed [14:0] error;
        best       = '0;
        best_error = 15'sh3FFF;
        for (int j = -15; j <= 15; j++) begin
            if (j >= -limit && j <= limit) begin
                error = 15'(value) - 15'(j * $signed({1'b0, unit}) * int'(SUM_COUNT));
                if (error < 0)
                    error = -error;
                if (error < best_error) begin
                    best_error = error;
                    best       = 6'(j);
                end
            end
        end
        return best;
    endfunction

    function automatic logic [4:0] clamp_ratio(input int value);
        if (value < RATIO_LOW)
            return 5'(RATIO_LOW);
        if (value > RATIO_HIGH)
            return 5'(RATIO_HIGH);
        return 5'(value);
    endfunction

    logic signed [13:0] r_sums;
    logic [4:0]         r_clamped;
    logic [3:0]         r_value;
    logic signed [5:0]  r_steps;
    logic signed [13:0] centre_sums;
    logic signed [5:0]  centre_steps;
    logic signed [13:0] c_sums;
    logic signed [5:0]  q_steps;
    logic signed [13:0] offset_sums;
    logic signed [5:0]  offset_steps;
    logic signed [13:0] code_offset;
    logic signed [13:0] cc_moved;

    assign r_sums    = b_up ? 14'(sum_a) - 14'(sum) : 14'(sum) - 14'(sum_a);
    assign r_steps   = nearest_multiple(r_sums, 4'(B_STEP), 15);
    assign r_clamped = clamp_ratio(int'(r_steps));
    assign r_value   = r_clamped[3:0];

    // CF steps toward the side that keeps the flip inside the finer range.
    // CT moves with each step by the expected shift of the flip, with R from
    // its register for B and the new R for C, so the tracker only has the
    // error of that guess left to cover before the next mean.
    logic b_up_next;
    logic signed [7:0] b_ct_moved;
    logic signed [7:0] c_ct_moved;
    logic [5:0] b_ct;
    logic [5:0] c_ct;

    assign b_ct_moved = b_up_next ? 8'(ct_count) - 8'(B_STEP * int'(r_units))
                                  : 8'(ct_count) + 8'(B_STEP * int'(r_units));
    assign c_ct_moved = 8'(ct_count) - 8'(int'(centre_steps) * int'(r_value));
    assign b_ct = (b_ct_moved < 0) ? 6'd0 : (b_ct_moved > 8'sd32) ? 6'd32 : b_ct_moved[5:0];
    assign c_ct = (c_ct_moved < 0) ? 6'd0 : (c_ct_moved > 8'sd32) ? 6'd32 : c_ct_moved[5:0];

    assign b_up_next = (sum >= 11'(CT_CENTRE * int'(SUM_COUNT))) ? (cf <= 6'(63 - B_STEP))
                                                               : (cf < 6'(B_STEP));

    always_comb begin
        centre_sums  = 14'(sum) - 14'(CT_CENTRE * int'(SUM_COUNT));
        centre_steps = nearest_multiple(centre_sums, r_value, 3);

        c_sums       = c_up ? 14'(sum_b) - 14'(sum) : 14'(sum) - 14'(sum_b);
        q_steps      = nearest_multiple(c_sums, ratio_r, 8);

        offset_sums  = 14'(sum_a) - 14'(int'(start_ct) * int'(SUM_COUNT));
        offset_steps = nearest_multiple(offset_sums, ratio_r, 15);
        cc_moved     = $signed({1'b0, cc_a}) - $signed({1'b0, start_cc});
        if (cc_moved > 14'sd15)
            cc_moved = 14'sd15;
        else if (cc_moved < -14'sd15)
            cc_moved = -14'sd15;
        code_offset  = 14'(offset_steps) + 14'($signed({1'b0, cf_a}) - $signed({1'b0, start_cf}))
                     + 14'(cc_moved * $signed({1'b0, q_found}));
    end

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // A: mean CT at the codes that the tracker reaches from the trial result.
    // B: CF one LSB toward the middle of CT, whose mean gives R.
    // C: CC one LSB and CF back by a guess, whose mean gives Q.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            after_step   <= IDLE;
            count        <= '0;
            sum          <= '0;
            sum_a        <= '0;
            sum_b        <= '0;
            start_ct     <= '0;
            start_cf     <= '0;
            start_cc     <= '0;
            cf_a         <= '0;
            cc_a         <= '0;
            b_up         <= 1'b0;
            c_up         <= 1'b0;
            c_fine       <= '0;
            ratio_r      <= '0;
            finishing    <= 1'b0;
            restarts     <= '0;
            step_request <= 1'b0;
            step_cf      <= '0;
            step_cc      <= '0;
            step_ct      <= '0;
            done         <= 1'b0;
            r_found      <= '0;
            q_found      <= '0;
            offset_found <= '0;
        end else begin
            done      <= 1'b0;
            finishing <= 1'b0;

            if (abort) begin
                phase        <= IDLE;
                step_request <= 1'b0;
            end else begin
                case (phase)
                    IDLE: begin
                        if (start) begin
                            start_ct <= search_ct;
                            start_cf <= cf;
                            start_cc <= cc;
                            count    <= '0;
                            restarts <= '0;
                            phase    <= SETTLE_A;
                        end
                    end

                    SETTLE_A, SETTLE_B, SETTLE_C: begin
                        // A counts only once lock is declared, because the
                        // tracker first walks the whole trial bias
                        if (phase == SETTLE_A && !locked) begin
                            count <= '0;
                        end else if (decision) begin
                            if (count == ((phase == SETTLE_A) ? SETTLE_FIRST : SETTLE_NEXT) - 6'd1) begin
                                count <= '0;
                                sum   <= '0;
                                cf_a  <= (phase == SETTLE_A) ? cf : cf_a;
                                cc_a  <= (phase == SETTLE_A) ? cc : cc_a;
                                phase <= phase_t'(phase + 3'd1);
                            end else begin
                                count <= count + 6'd1;
                            end
                        end
                    end

                    SUM_A, SUM_B, SUM_C: begin
                        if (decision) begin
                            sum   <= sum + 11'(ct_count);
                            count <= count + 6'd1;
                        end
                        // The tracker may still step CF or CC in A, when the
                        // flip lies at an end of the finer range. The mean
                        // then starts again after a short wait, three times
                        // at most.
                        if (phase == SUM_A && (cf != cf_a || cc != cc_a) && restarts != 2'd3) begin
                            restarts <= restarts + 2'd1;
                            count    <= SETTLE_FIRST - SETTLE_NEXT;
                            phase    <= SETTLE_A;
                        end else if (count == SUM_COUNT) begin
                            count <= '0;
                            case (phase)
                                SUM_A: begin
                                    // The flip moves down by 2 R when CF rises by 2
                                    sum_a        <= sum;
                                    b_up         <= b_up_next;
                                    step_cf      <= b_up_next ? cf + 6'(B_STEP) : cf - 6'(B_STEP);
                                    step_ct      <= b_ct;
                                    step_cc      <= cc;
                                    step_request <= 1'b1;
                                    after_step   <= SETTLE_B;
                                    phase        <= STEPPING;
                                end
                                SUM_B: begin
                                    // CC moves one LSB and CF back by a guess of Q
                                    // chosen to bring the flip near the middle
                                    sum_b        <= sum;
                                    ratio_r      <= r_value;
                                    c_up         <= (cf >= 6'd16) && (cc != 13'h1FFF);
                                    c_fine       <= 4'(Q_GUESS - ((cf >= 6'd16) && (cc != 13'h1FFF)
                                                                  ? centre_steps : -centre_steps));
                                    step_cc      <= ((cf >= 6'd16) && (cc != 13'h1FFF)) ? cc + 13'd1 : cc - 13'd1;
                                    step_cf      <= ((cf >= 6'd16) && (cc != 13'h1FFF))
                                                  ? cf - 6'(Q_GUESS - centre_steps)
                                                  : cf + 6'(Q_GUESS + centre_steps);
                                    step_ct      <= c_ct;
                                    step_request <= 1'b1;
                                    after_step   <= SETTLE_C;
                                    phase        <= STEPPING;
                                end
                                default: begin
                                    r_found   <= ratio_r;
                                    q_found   <= clamp_ratio(int'(c_fine) + int'(q_steps));
                                    phase     <= IDLE;
                                    finishing <= 1'b1;
                                end
                            endcase
                        end
                    end

                    STEPPING: begin
                        if (step_taken) begin
                            step_request <= 1'b0;
                            count        <= '0;
                            phase        <= after_step;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end

            // The offset is formed with the new Q one edge after it
            if (finishing && !abort) begin
                offset_found <= (code_offset > 14'sd63) ? 7'sd63
                              : (code_offset < -14'sd64) ? -7'sd64 : 7'(code_offset);
                done         <= 1'b1;
            end
        end
    end

endmodule
