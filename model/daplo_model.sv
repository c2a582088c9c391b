// ----------------------------------------------------------------------------
// daplo_model.sv  analog top: regulator, oscillator, divider, phase detector
// ----------------------------------------------------------------------------
// The corner is chosen by the include path, which must hold exactly one
// daplo_fit.svh:
//   iverilog -g2012 -I model/fits/tt model/*.sv rtl/*.sv TESTBENCH.sv
// model/fits/ss and model/fits/ff give the other corners. SEED, JITTER_S
// (period jitter, an estimate) and TRIAL_BIAS can be overridden per instance,
// and JITTER_S = 0 gives a noiseless oscillator.

`timescale 1ns / 1fs

`include "daplo_fit.svh"

module daplo_model #(
    parameter int  SEED       = 1,
    parameter real JITTER_S   = `DAPLO_FIT_JITTER_S,
    parameter real TRIAL_BIAS = `DAPLO_FIT_TRIAL_BIAS,
    parameter real VDD_V      = `DAPLO_FIT_VDD_V,
    parameter real EARLY_NS   = 0.5
) (
    input  logic        ref_clk,
    input  logic        en_reg,
    input  logic        en_osc,
    input  logic        trial,
    input  logic        inj_en,
    input  logic        arm,
    input  logic        band,
    input  logic [3:0]  n,
    input  logic [12:0] cc,
    input  logic [5:0]  cf,
    input  logic [31:0] ct,
    input  real         drift,
    input  real         leakage_drift,
    output logic        ckout,
    output logic        early,
    output logic        nth,
    output logic        seld,
    output real         vreg
);

    localparam string CORNER = `DAPLO_FIT_CORNER;

    logic refl;
    logic cmp;
    logic pgb;
    logic sel;
    logic park;
    logic nth_l;
    real  x;
    real  period;
    real  supply;

    assign refl   = ref_clk;
    assign supply = VDD_V;
    assign ckout  = pgb;
    assign nth    = nth_l;

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    ldo_model #(
        .VREG_NOM_V (`DAPLO_FIT_VREG_V),
        .VDD_NOM_V  (`DAPLO_FIT_VDD_V),
        .LINE_SENS  (`DAPLO_FIT_LINE_SENS),
        .SETTLE_S   (`DAPLO_FIT_SETTLE_S)
    ) ldo (
        .en   (en_reg),
        .vdd  (supply),
        .vreg (vreg)
    );

    dclo_model #(
        .I_CC0_A    (`DAPLO_FIT_I_CC0_A),
        .I_CC1_A    (`DAPLO_FIT_I_CC1_A),
        .I_CC2_A    (`DAPLO_FIT_I_CC2_A),
        .I_CC3_A    (`DAPLO_FIT_I_CC3_A),
        .I_CC4_A    (`DAPLO_FIT_I_CC4_A),
        .I_CC5_A    (`DAPLO_FIT_I_CC5_A),
        .I_CC6_A    (`DAPLO_FIT_I_CC6_A),
        .I_CC7_A    (`DAPLO_FIT_I_CC7_A),
        .I_CC8_A    (`DAPLO_FIT_I_CC8_A),
        .I_CC9_A    (`DAPLO_FIT_I_CC9_A),
        .I_CC10_A   (`DAPLO_FIT_I_CC10_A),
        .I_CC11_A   (`DAPLO_FIT_I_CC11_A),
        .I_CC12_A   (`DAPLO_FIT_I_CC12_A),
        .I_CF_A     (`DAPLO_FIT_I_CF_A),
        .I_CT_A     (`DAPLO_FIT_I_CT_A),
        .I_OFF0_A   (`DAPLO_FIT_I_OFF0_A),
        .I_OFF1_A   (`DAPLO_FIT_I_OFF1_A),
        .Q_BAND0_C  (`DAPLO_FIT_Q_BAND0_C),
        .Q_BAND1_C  (`DAPLO_FIT_Q_BAND1_C),
        .T_D_S      (`DAPLO_FIT_T_D_S),
        .T_RESET_S  (`DAPLO_FIT_T_RESET_S),
        .V_TRIP_V   (`DAPLO_FIT_V_TRIP_V),
        .VREG_NOM_V (`DAPLO_FIT_VREG_V),
        .VREG_SENS  (`DAPLO_FIT_VREG_SENS),
        .TRIAL_BIAS (TRIAL_BIAS),
        .JITTER_S   (JITTER_S),
        .SEED       (SEED)
    ) dclo (
        .en_osc        (en_osc),
        .hold          (nth_l),
        .park          (park),
        .band          (band),
        .cc            (cc),
        .cf            (cf),
        .ct            (ct),
        .n             (n),
        .refl          (refl),
        .sel           (sel),
        .vreg          (vreg),
        .drift         (drift),
        .leakage_drift (leakage_drift),
        .cmp           (cmp),
        .pgb           (pgb),
        .x             (x),
        .period        (period)
    );

    divider_model divider (
        .pgb    (pgb),
        .refl   (refl),
        .en_osc (en_osc),
        .trial  (trial),
        .inj_en (inj_en),
        .arm    (arm),
        .n      (n),
        .sel    (sel),
        .nth    (nth_l),
        .park   (park)
    );

    // ------------------------------------------------------------------------
    // Phase detector
    // ------------------------------------------------------------------------
    // EARLY and SELD change EARLY_NS after the REF edge, so logic clocked on
    // that same edge still reads the previous result.

    logic seen;
    logic selected;

    initial begin
        early = 1'b0;
        seld  = 1'b0;
    end

    always @(posedge refl) begin
        seen     = cmp && sel;
        selected = sel;
        early <= #(EARLY_NS) seen;
        seld  <= #(EARLY_NS) selected;
    end

    // ------------------------------------------------------------------------
    // Decision check
    // ------------------------------------------------------------------------
    // A group starts on a REF edge that fires the reset and is judged on the
    // next REF edge. Its expected EARLY is the sign of T_REF - N T (1 + bias)
    // less the period noise drawn in the group, with the bias for a trial from
    // park only. The check is skipped when the period moved during the group
    // or the margin is within 1 ps. A group whose (N-1)th trip comes before REF
    // falls is counted and not judged, because SEL then rises while REFL is
    // high and the mux fires the last cycle at once, in the circuit as here.

    real    group_start_ns;
    real    group_drawn_ns;
    real    group_period;
    logic   group_trial;
    logic   group_open;
    logic   group_timed;
    int     period_changes;
    int     group_changes;
    int     decisions_checked;
    int     decisions_wrong;
    int     groups_cut;
    real    ref_fall_ns;
    logic   expect_due;
    logic   expect_early;
    logic   expect_trial;
    real    expect_margin;

    initial begin
        group_open        = 1'b0;
        group_timed       = 1'b0;
        period_changes    = 0;
        decisions_checked = 0;
        decisions_wrong   = 0;
        groups_cut        = 0;
        expect_due        = 1'b0;
        ref_fall_ns       = 0.0;
    end

    always @(negedge refl) ref_fall_ns = $realtime;

    always @(period) period_changes = period_changes + 1;

    always @(posedge pgb) begin
        if (group_open && !group_timed) begin
            group_timed   = 1'b1;
            group_period  = period;
            group_changes = period_changes;
        end
    end

    always @(posedge refl) begin : judge
        real margin_ns;
        real sigma_ns;
        real bias;
        if (group_open && group_timed && en_osc === 1'b1 && sel === 1'b1
            && period_changes == group_changes && group_period > 0.0) begin
            bias      = group_trial ? TRIAL_BIAS : 0.0;
            margin_ns = ($realtime - group_start_ns) - n * group_period * 1e9 * (1.0 + bias)
                      - (dclo.drawn_ns - group_drawn_ns);
            sigma_ns  = $sqrt(n) * JITTER_S * 1e9 * dclo.noise_scale;
            if (ref_fall_ns > group_start_ns
                && group_start_ns + (n - 1) * group_period * 1e9 * (1.0 + bias)
                   < ref_fall_ns + 6.0 * sigma_ns) begin
                groups_cut = groups_cut + 1;
                if (groups_cut == 1)
                    $warning("daplo_model: SEL rose while REF was high, the last cycle fired at once (%s group) at %t",
                             group_trial ? "trial" : "injected", $realtime);
            end else if ($abs(margin_ns) > 1e-3) begin
                expect_due     = 1'b1;
                expect_early   = (margin_ns > 0.0);
                expect_margin  = margin_ns;
                expect_trial   = group_trial;
            end
        end
        group_open = 1'b0;
        if (en_osc === 1'b1 && sel === 1'b1) begin
            group_open     = 1'b1;
            group_timed    = 1'b0;
            group_trial    = nth_l;
            group_start_ns = $realtime;
            group_drawn_ns = dclo.drawn_ns;
        end
    end

    // EARLY itself is compared, once the phase detector has written it
    always @(posedge refl) begin
        #(EARLY_NS + 0.01);
        if (expect_due) begin
            decisions_checked = decisions_checked + 1;
            if (early !== expect_early) begin
                decisions_wrong = decisions_wrong + 1;
                $error("daplo_model: EARLY = %b against a margin of %g ns (%s group) at %t",
                       early, expect_margin, expect_trial ? "trial" : "injected", $realtime);
            end
        end
        expect_due = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Enables
    // ------------------------------------------------------------------------

    always @(posedge en_osc) begin
        if (en_reg !== 1'b1)
            $error("daplo_model: EN_OSC rose with EN_REG low at %t", $realtime);
    end

    always @(negedge en_reg) begin
        if (en_osc === 1'b1)
            $error("daplo_model: EN_REG fell with EN_OSC high at %t", $realtime);
    end

endmodule
