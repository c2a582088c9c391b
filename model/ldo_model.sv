// ----------------------------------------------------------------------------
// ldo_model.sv  regulator: first-order settling and line sensitivity
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module ldo_model #(
    parameter real VREG_NOM_V  = 0.45,
    parameter real VDD_NOM_V   = 0.7,
    parameter real LINE_SENS   = 0.0036,
    parameter real SETTLE_S    = 28e-9,
    parameter real RANGE_PCT   = 5.0
) (
    input  logic en,
    input  real  vdd,
    output real  vreg
);

    // SETTLE_S is the time to within 1 % of the final value
    localparam real TAU_S   = SETTLE_S / $ln(100.0);
    localparam real STEP_NS = TAU_S * 1e9 / 4.0;
    localparam int  STEPS   = 80;

    real start_v;
    real target_v;
    real changed_ns;
    int  serial;

    function automatic real target(input logic enable, input real supply);
        return enable ? VREG_NOM_V + LINE_SENS * (supply - VDD_NOM_V) : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter checks
    // ------------------------------------------------------------------------

    initial begin
        if (!(SETTLE_S > 0.0))
            $fatal(1, "ldo_model: SETTLE_S must be positive (%g)", SETTLE_S);
        if (!(VREG_NOM_V > 0.0 && VREG_NOM_V < VDD_NOM_V))
            $fatal(1, "ldo_model: VREG_NOM_V %g lies outside 0 .. VDD_NOM_V", VREG_NOM_V);
        if (LINE_SENS < 0.0 || LINE_SENS > 1.0)
            $fatal(1, "ldo_model: LINE_SENS %g lies outside 0 .. 1", LINE_SENS);
    end

    // ------------------------------------------------------------------------
    // Settling
    // ------------------------------------------------------------------------
    // VREG is written at steps of a quarter time constant for 20 time
    // constants after every change of EN or VDD, then held. The rail also
    // falls with TAU_S when EN drops, which is faster than its leakage decay.

    initial begin
        vreg       = 0.0;
        start_v    = 0.0;
        target_v   = 0.0;
        changed_ns = 0.0;
        serial     = 0;
    end

    task automatic step_rail(input int own);
        for (int k = 1; k <= STEPS && own == serial; k++) begin
            #(STEP_NS);
            if (own == serial)
                vreg = target_v + (start_v - target_v) * $exp(-k / 4.0);
        end
        if (own == serial)
            vreg = target_v;
    endtask

    always @(en or vdd) begin
        if (en !== 1'b0 && en !== 1'b1)
            $error("ldo_model: EN is unknown at %t", $realtime);
        serial     = serial + 1;
        start_v    = vreg;
        target_v   = target(en === 1'b1, vdd);
        changed_ns = $realtime;
        fork
            step_rail(serial);
        join_none
    end

    // ------------------------------------------------------------------------
    // VREG in range
    // ------------------------------------------------------------------------

    always @(vreg) begin
        if (vreg < -1e-3 || vreg > vdd + 1e-3)
            $error("ldo_model: VREG %g V left the rails at %t", vreg, $realtime);
        if (en === 1'b1 && $realtime - changed_ns > 10.0 * TAU_S * 1e9
            && $abs(vreg - VREG_NOM_V) > RANGE_PCT / 100.0 * VREG_NOM_V)
            $error("ldo_model: settled VREG %g V is outside %g %% of %g V",
                   vreg, RANGE_PCT, VREG_NOM_V);
    end

endmodule
