// ----------------------------------------------------------------------------
// divider_model.sv  mod-N counter, injection select and trial park
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module divider_model (
    input  logic       pgb,
    input  logic       refl,
    input  logic       en_osc,
    input  logic       trial,
    input  logic       inj_en,
    input  logic       arm,
    input  logic [3:0] n,
    output logic       sel,
    output logic       nth,
    output logic       park
);

    logic       arm_s;
    logic       mode_s;
    logic       stay_s;
    logic [3:0] count;
    logic       last;
    logic       parked;

    // ------------------------------------------------------------------------
    // Input latches, open while REFL is low
    // ------------------------------------------------------------------------

    always_latch begin
        if (!refl) begin
            arm_s  = arm;
            mode_s = inj_en || trial;
            stay_s = trial && !arm;
        end
    end

    // ------------------------------------------------------------------------
    // Counter on the reset's trailing edge
    // ------------------------------------------------------------------------
    // count runs N, N-1 .. 2 and last marks the Nth cycle, so SEL is high for
    // exactly one cycle in N. EN_OSC low presets last and parked, as the
    // drawn flops do, so NTH is high and X is held until a REF edge fires
    // the first reset with injection or an armed trial.

    initial begin
        count  = 4'd10;
        last   = 1'b1;
        parked = 1'b1;
    end

    always @(posedge pgb or negedge en_osc) begin
        if (!en_osc) begin
            count  <= n;
            last   <= 1'b1;
            parked <= 1'b1;
        end else if (last) begin
            if (stay_s) begin
                parked <= 1'b1;
            end else begin
                count  <= n;
                last   <= 1'b0;
                parked <= 1'b0;
            end
        end else if (count <= 4'd2) begin
            last <= 1'b1;
        end else begin
            count <= count - 4'd1;
        end
    end

    assign sel  = last && mode_s;
    assign nth  = parked;
    assign park = parked && !arm_s;

    // ------------------------------------------------------------------------
    // Assertions
    // ------------------------------------------------------------------------

    always @(posedge pgb) begin
        if (en_osc === 1'b1 && (n < 4'd8 || n > 4'd12))
            $error("divider_model: N = %0d is outside 8 .. 12 at %t", n, $realtime);
        // A reduction, because Icarus 13 misreads $isunknown of a concatenation
        if ((^{trial, inj_en, arm, n}) === 1'bx)
            $error("divider_model: unknown control input at %t", $realtime);
    end

endmodule
