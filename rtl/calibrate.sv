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
    output logic signed [9:0]  offset_found
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        SETTLE_A = 4'd1,
        SUM_A    = 4'd2,
        SETTLE_B = 4'd3,
        SUM_B    = 4'd4,
        SETTLE_C = 4'd5,
        SUM_C    = 4'd6,
        STEPPING = 4'd7,
        DIVIDE   = 4'd8,
        FINISH   = 4'd9
    } phase_t;

    typedef enum logic [1:0] {
        JOB_R      = 2'd0,
        JOB_CENTRE = 2'd1,
        JOB_Q      = 2'd2,
        JOB_OFFSET = 2'd3
    } job_t;

    // Decisions let pass before a mean is taken, and decisions in a mean.
    // The first wait starts only once lock is declared, because the tracker
    // first walks the whole trial bias.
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
    job_t               job;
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
    logic signed [4:0]  centre_steps;
    logic [1:0]         restarts;

    assign busy       = (phase != IDLE) || done;
    assign hold_steps = (phase != IDLE) && (phase != SETTLE_A) && (phase != SUM_A);

    function automatic logic [4:0] clamp_ratio(input int value);
        if (value < RATIO_LOW)
            return 5'(RATIO_LOW);
        if (value > RATIO_HIGH)
            return 5'(RATIO_HIGH);
        return 5'(value);
    endfunction

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    // One subtraction a REF cycle gives the integer nearest a difference of
    // sums over a divisor, at most 31 cycles a quotient.

    logic [13:0]        remainder;
    logic [9:0]         divisor;
    logic [4:0]         quotient;
    logic               negative;
    logic signed [5:0]  result;

    assign result = negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});

    logic signed [13:0] job_value;
    logic [9:0]         job_divisor;
    logic [9:0]         r_times_count;

    assign r_times_count = 10'(ratio_r) * 10'(SUM_COUNT);

    always_comb begin
        case (job)
            JOB_R:      job_value = b_up ? 14'(sum_a) - 14'(sum_b) : 14'(sum_b) - 14'(sum_a);
            JOB_CENTRE: job_value = 14'(sum_b) - 14'(CT_CENTRE * int'(SUM_COUNT));
            JOB_Q:      job_value = c_up ? 14'(sum_b) - 14'(sum) : 14'(sum) - 14'(sum_b);
            default:    job_value = 14'(sum_a) - 14'(start_ct) * 14'(SUM_COUNT);
        endcase
        job_divisor = (job == JOB_R) ? 10'(B_STEP * int'(SUM_COUNT)) : r_times_count;
    end

    // ------------------------------------------------------------------------
    // Code steps
    // ------------------------------------------------------------------------
    // CF steps toward the side that keeps the flip inside the finer range.
    // CT moves with each step by the expected shift of the flip, with R from
    // its register for B and the new R for C, so the tracker only has the
    // error of that guess left to cover before the next mean.

    logic              b_up_next;
    logic signed [7:0] b_ct_moved;
    logic signed [7:0] c_ct_moved;
    logic              c_up_next;
    logic signed [4:0] c_fine_next;

    assign b_up_next  = (sum >= 11'(CT_CENTRE * int'(SUM_COUNT))) ? (cf <= 6'(63 - B_STEP))
                                                                : (cf < 6'(B_STEP));
    assign b_ct_moved = b_up_next ? 8'(ct_count) - 8'(B_STEP * int'(r_units))
                                  : 8'(ct_count) + 8'(B_STEP * int'(r_units));
    assign c_ct_moved = 8'(ct_count) - 8'(centre_steps) * 8'(ratio_r);
    assign c_up_next  = (cf >= 6'd16) && (cc != 13'h1FFF);
    assign c_fine_next = c_up_next ? 5'(Q_GUESS) - centre_steps : 5'(Q_GUESS) + centre_steps;

    function automatic logic [5:0] clamp_ct(input logic signed [7:0] value);
        if (value < 0)
            return 6'd0;
        if (value > 8'sd32)
            return 6'd32;
        return value[5:0];
    endfunction

    // ------------------------------------------------------------------------
    // Trial offset in fine LSBs
    // ------------------------------------------------------------------------

    logic signed [13:0] cc_step;
    logic signed [5:0]  cc_moved;
    logic signed [11:0] code_offset;

    assign cc_step  = $signed({1'b0, cc_a}) - $signed({1'b0, start_cc});
    assign cc_moved = (cc_step > 14'sd31) ? 6'sd31 : (cc_step < -14'sd31) ? -6'sd31 : 6'(cc_step);

    assign code_offset = 12'(result) + 12'($signed({1'b0, cf_a}) - $signed({1'b0, start_cf}))
                       + 12'(cc_moved) * $signed({7'd0, q_found});

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // A: mean CT at the codes that the tracker reaches from the trial result.
    // B: CF two LSBs toward the middle of CT, whose mean gives R.
    // C: CC one LSB and CF back by a guess, whose mean gives Q.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            after_step   <= IDLE;
            job          <= JOB_R;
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
            centre_steps <= '0;
            restarts     <= '0;
            remainder    <= '0;
            divisor      <= '0;
            quotient     <= 5'd31;
            negative     <= 1'b0;
            step_request <= 1'b0;
            step_cf      <= '0;
            step_cc      <= '0;
            step_ct      <= '0;
            done         <= 1'b0;
            r_found      <= '0;
            q_found      <= '0;
            offset_found <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase        <= IDLE;
                step_request <= 1'b0;
                quotient     <= 5'd31;
                divisor      <= '0;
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
                        if (phase == SETTLE_A && !locked) begin
                            count <= '0;
                        end else if (decision) begin
                            if (count == ((phase == SETTLE_A) ? SETTLE_FIRST : SETTLE_NEXT) - 6'd1) begin
                                count <= '0;
                                sum   <= '0;
                                if (phase == SETTLE_A) begin
                                    cf_a <= cf;
                                    cc_a <= cc;
                                end
                                phase <= phase_t'(phase + 4'd1);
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
                                    sum_a        <= sum;
                                    b_up         <= b_up_next;
                                    step_cf      <= b_up_next ? cf + 6'(B_STEP) : cf - 6'(B_STEP);
                                    step_cc      <= cc;
                                    step_ct      <= clamp_ct(b_ct_moved);
                                    step_request <= 1'b1;
                                    after_step   <= SETTLE_B;
                                    phase        <= STEPPING;
                                end
                                SUM_B: begin
                                    sum_b <= sum;
                                    job   <= JOB_R;
                                    phase <= DIVIDE;
                                end
                                default: begin
                                    job   <= JOB_Q;
                                    phase <= DIVIDE;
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

                    // Each job loads the divider on entry, with quotient at 31
                    // as the mark of a fresh job
                    DIVIDE: begin
                        if (quotient == 5'd31 && divisor == '0) begin
                            negative  <= job_value[13];
                            remainder <= (job_value[13] ? 14'(-job_value) : 14'(job_value))
                                       + 14'(job_divisor >> 1);
                            divisor   <= job_divisor;
                            quotient  <= '0;
                        end else if (remainder >= 14'(divisor) && quotient != 5'd30) begin
                            remainder <= remainder - 14'(divisor);
                            quotient  <= quotient + 5'd1;
                        end else begin
                            quotient <= 5'd31;
                            divisor  <= '0;
                            case (job)
                                JOB_R: begin
                                    ratio_r <= 4'(clamp_ratio(int'(result)));
                                    job     <= JOB_CENTRE;
                                end
                                JOB_CENTRE: begin
                                    // CC moves one LSB and CF back by a guess
                                    // of Q chosen to bring the flip near the
                                    // middle
                                    centre_steps <= (result > 6'sd3) ? 5'sd3
                                                  : (result < -6'sd3) ? -5'sd3 : 5'(result);
                                    phase        <= FINISH;
                                    after_step   <= SETTLE_C;
                                end
                                JOB_Q: begin
                                    q_found <= clamp_ratio(int'(c_fine) + int'(result));
                                    job     <= JOB_OFFSET;
                                end
                                default: begin
                                    offset_found <= (code_offset > 12'sd511) ? 10'sd511
                                                  : (code_offset < -12'sd512) ? -10'sd512
                                                  : 10'(code_offset);
                                    r_found      <= ratio_r;
                                    done         <= 1'b1;
                                    phase        <= IDLE;
                                end
                            endcase
                        end
                    end

                    // The step of C, one edge after its guess is known
                    FINISH: begin
                        c_up         <= c_up_next;
                        c_fine       <= 4'(c_fine_next);
                        step_cc      <= c_up_next ? cc + 13'd1 : cc - 13'd1;
                        step_cf      <= c_up_next ? cf - 6'(c_fine_next) : cf + 6'(c_fine_next);
                        step_ct      <= clamp_ct(c_ct_moved);
                        step_request <= 1'b1;
                        phase        <= STEPPING;
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
