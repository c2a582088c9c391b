// ----------------------------------------------------------------------------
// loop_fine_step.sv  tracking escalation of the sequencer, for the loop runs
// ----------------------------------------------------------------------------
// This is the TRACK and STEP part of rtl/sequencer.sv, line for line: the
// targets of its "CF, CC and CT change together" step (cf_target, cc_target,
// ct_target), the hand-back through STEP with the tracker primed, and
// ct_value. The loop runs start in tracking with injection on, so the trials,
// calibration and relock of the sequencer are left out. When CF and CC are
// both at a limit the sequencer runs the fine SAR in trials, which the loop
// deck cannot do; here the codes are held and `stuck` is raised instead.

module loop_fine_step #(
    parameter int CT_START = 16,
    parameter int CC_START = 4096,
    parameter int CF_START = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  r_units,
    input  logic [4:0]  q_units,
    input  logic [5:0]  ct_count,
    input  logic        at_low,
    input  logic        at_high,
    output logic [12:0] cc,
    output logic [5:0]  cf,
    output logic [5:0]  ct_start,
    output logic [5:0]  ct_value,
    output logic [31:0] ct,
    output logic        track_enable,
    output logic        track_primed,
    output logic        stepping,
    output logic        stuck
);

    localparam logic [12:0] CC_MAX  = 13'd8191;
    localparam logic [5:0]  CF_MAX  = 6'd63;
    localparam logic [5:0]  CF_EDGE = 6'd8;
    localparam logic [5:0]  CT_TOP  = 6'd32;

    logic       use_tracker;
    logic [5:0] probe_ct;

    assign ct_start = probe_ct;
    assign ct_value = use_tracker ? ct_count : probe_ct;

    always_comb begin
        for (int i = 0; i < 32; i++)
            ct[i] = (6'(i) < ct_value);
    end

    // ------------------------------------------------------------------------
    // Step targets, as in the sequencer
    // ------------------------------------------------------------------------

    logic        step_down;
    logic        step_possible;
    logic        want_step;
    logic [5:0]  cf_stepped;
    logic [5:0]  cf_target;
    logic [12:0] cc_target;
    logic [5:0]  ct_target;

    assign step_down = at_low;
    assign want_step = use_tracker && (at_low || at_high);

    always_comb begin
        step_possible = step_down ? (cf != 6'd0) : (cf != CF_MAX);
        cf_stepped    = step_down ? cf - 6'd1 : cf + 6'd1;
        cf_target     = cf_stepped;
        cc_target     = cc;
        if (step_down && cf_stepped < CF_EDGE && cc != 13'd0) begin
            cc_target = cc - 13'd1;
            cf_target = cf_stepped + 6'(q_units);
        end else if (!step_down && cf_stepped > CF_MAX - CF_EDGE && cc != CC_MAX) begin
            cc_target = cc + 13'd1;
            cf_target = cf_stepped - 6'(q_units);
        end
        if (step_down)
            ct_target = (ct_count + 6'(r_units) > CT_TOP) ? CT_TOP : ct_count + 6'(r_units);
        else
            ct_target = (ct_count < 6'(r_units)) ? 6'd0 : ct_count - 6'(r_units);
    end

    // ------------------------------------------------------------------------
    // TRACK and STEP
    // ------------------------------------------------------------------------
    // The tracker is enabled from reset and loads CT_START at the first edge,
    // as the loop runs have always started it.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cc           <= 13'(CC_START);
            cf           <= 6'(CF_START);
            probe_ct     <= 6'(CT_START);
            use_tracker  <= 1'b1;
            track_enable <= 1'b1;
            track_primed <= 1'b0;
            stepping     <= 1'b0;
            stuck        <= 1'b0;
        end else if (stepping) begin
            track_enable <= 1'b1;
            track_primed <= 1'b1;
            stepping     <= 1'b0;
        end else begin
            track_enable <= 1'b1;
            use_tracker  <= track_enable;
            if (want_step) begin
                if (step_possible) begin
                    cc           <= cc_target;
                    cf           <= cf_target;
                    probe_ct     <= ct_target;
                    track_enable <= 1'b0;
                    use_tracker  <= 1'b0;
                    stepping     <= 1'b1;
                end else begin
                    stuck <= 1'b1;
                end
            end
        end
    end

endmodule
