// ----------------------------------------------------------------------------
// divider_park_tb.sv  divider model outputs before the first reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module divider_park_tb #(
    // {TRIAL, INJ_EN, ARM} of each REF cycle, the first in the low bits
    parameter int          STEPS       = 5,
    parameter logic [14:0] SEQUENCE    = '0,
    parameter int          ENABLE_STEP = 4,
    parameter real         FIRST_NS    = 200.0,
    parameter real         MOVE_NS     = 20.0
);

    localparam real T_REF_NS = 3125.0;

    logic       refl   = 1'b0;
    logic       en_osc = 1'b0;
    logic [2:0] inputs;
    logic       sel;
    logic       nth;
    logic       park;

    divider_model dut (
        .pgb    (1'b1),
        .refl   (refl),
        .en_osc (en_osc),
        .trial  (inputs[2]),
        .inj_en (inputs[1]),
        .arm    (inputs[0]),
        .n      (4'd10),
        .sel    (sel),
        .nth    (nth),
        .park   (park)
    );

    // Inputs move just after each REF rise, as the logic moves them, and
    // the outputs are read in the middle of each half period. No reset
    // pulse is fired.
    initial begin
        inputs = SEQUENCE[2:0];
        #(FIRST_NS);
        for (int step = 0; step < STEPS; step++) begin
            refl = 1'b1;
            #(MOVE_NS);
            if (step + 1 < STEPS)
                inputs = SEQUENCE[3 * (step + 1) +: 3];
            if (step + 1 == ENABLE_STEP)
                en_osc = 1'b1;
            #(T_REF_NS / 4.0 - MOVE_NS);
            $display("sample %.1f sel %b nth %b park %b", $realtime, sel, nth, park);
            #(T_REF_NS / 4.0);
            refl = 1'b0;
            #(T_REF_NS / 4.0);
            $display("sample %.1f sel %b nth %b park %b", $realtime, sel, nth, park);
            #(T_REF_NS / 4.0);
        end
        $finish;
    end

endmodule
