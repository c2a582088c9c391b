// ----------------------------------------------------------------------------
// dclo_model.sv  leakage relaxation oscillator with its injection mux
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module dclo_model #(
    // coarse bit currents, effective over the ramp to V_trip (A)
    parameter real I_CC0_A     = 0.4689e-9,
    parameter real I_CC1_A     = 0.9378e-9,
    parameter real I_CC2_A     = 1.8756e-9,
    parameter real I_CC3_A     = 3.7512e-9,
    parameter real I_CC4_A     = 7.5024e-9,
    parameter real I_CC5_A     = 15.005e-9,
    parameter real I_CC6_A     = 30.010e-9,
    parameter real I_CC7_A     = 60.019e-9,
    parameter real I_CC8_A     = 120.04e-9,
    parameter real I_CC9_A     = 240.08e-9,
    parameter real I_CC10_A    = 480.15e-9,
    parameter real I_CC11_A    = 960.31e-9,
    parameter real I_CC12_A    = 1920.6e-9,
    parameter real I_CF_A      = 36.18e-12,
    parameter real I_CT_A      = 5.154e-12,
    parameter real I_OFF0_A    = 0.0,
    parameter real I_OFF1_A    = 0.0,
    // charge to trip of each band, delays and rail dependence
    parameter real Q_BAND0_C   = 50.1e-15,
    parameter real Q_BAND1_C   = 131.1e-15,
    parameter real T_D_S       = 5.6e-9,
    parameter real T_RESET_S   = 4.2e-9,
    parameter real V_TRIP_V    = 0.162,
    parameter real VREG_NOM_V  = 0.45,
    parameter real VREG_SENS   = -2.22,
    // slowing of a trial against an injected group, and period jitter
    parameter real TRIAL_BIAS  = 0.0,
    parameter real JITTER_S    = 1.41e-9,
    parameter int  SEED        = 1
) (
    input  logic        en_osc,
    input  logic        hold,
    input  logic        park,
    input  logic        band,
    input  logic [12:0] cc,
    input  logic [5:0]  cf,
    input  logic [31:0] ct,
    input  logic [3:0]  n,
    input  logic        refl,
    input  logic        sel,
    input  real         vreg,
    input  real         drift,
    input  real         leakage_drift,
    output logic        cmp,
    output logic        pgb,
    output real         x,
    output real         period
);

    // The comparator delay is lumped into the pulse path. A REF edge fires
    // the reset through the same path, so the lumping moves no decision.
    localparam real T_PULSE_S = T_D_S - T_RESET_S;

    typedef enum logic [2:0] {HELD, RAMP, TRIPPED, FIRING, RESET} state_t;

    state_t state;
    int     seed;
    int     serial;
    int     trip_due,  trip_token;
    int     fire_due,  fire_token;
    int     end_due,   end_token;
    real    progress;
    real    marked_ns;
    real    stretch;
    real    fired_ns;
    logic   p;

    // Scale of the drawn period noise, which a testbench may set to zero to
    // run noiseless cases in the same run. drawn_ns adds up every drawn
    // ramp stretch in ns, so a group's end can be predicted exactly.
    real    noise_scale;
    real    drawn_ns;

    // ------------------------------------------------------------------------
    // Period of the code in force
    // ------------------------------------------------------------------------
    //   I_net = (sum of selected unit currents + I_OFF(band)) (1 + leakage_drift)
    //   T     = (Q_band / I_net + t_d) / ((1 + drift) (1 + S_vreg (VREG - VREG_nom)))

    function automatic real net_current();
        real current;
        if (park)
            return 0.0;
        current = band ? I_OFF1_A : I_OFF0_A;
        current += cc[0]  * I_CC0_A  + cc[1]  * I_CC1_A  + cc[2]  * I_CC2_A
                 + cc[3]  * I_CC3_A  + cc[4]  * I_CC4_A  + cc[5]  * I_CC5_A
                 + cc[6]  * I_CC6_A  + cc[7]  * I_CC7_A  + cc[8]  * I_CC8_A
                 + cc[9]  * I_CC9_A  + cc[10] * I_CC10_A + cc[11] * I_CC11_A
                 + cc[12] * I_CC12_A;
        current += cf * I_CF_A + $countones(ct) * I_CT_A;
        return current * (1.0 + leakage_drift);
    endfunction

    function automatic real code_period();
        real current;
        real speed;
        current = net_current();
        speed   = (1.0 + drift) * (1.0 + VREG_SENS * (vreg - VREG_NOM_V));
        if (current <= 0.0 || speed <= 0.0)
            return -1.0;
        return ((band ? Q_BAND1_C : Q_BAND0_C) / current + T_D_S) / speed;
    endfunction

    // Ramp time in ns, or -1 when X never reaches the trip point
    // drift scales the delay as well, while the pulse path runs at its fitted
    // delay, so a large positive drift at a high code asks for a period
    // below t_d. The ramp is then held at 1 ps, the fastest the loop can
    // run, instead of never reaching the trip point.
    function automatic real ramp_ns();
        real whole;
        whole = code_period();
        if (whole < 0.0)
            return -1.0;
        return ((whole - T_D_S) * 1e9 > 1e-3) ? (whole - T_D_S) * 1e9 : 1e-3;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    // Scheduling
    // ------------------------------------------------------------------------
    // Each timed event carries a serial number, and one that no longer
    // matches its due number was cancelled.

    task automatic schedule_trip();
        real remaining;
        remaining = ramp_ns();
        serial    = serial + 1;
        trip_due  = serial;
        if (remaining >= 0.0) begin
            remaining = (1.0 - progress) * remaining * stretch;
            trip_token <= #(remaining > 0.0 ? remaining : 0.0) serial;
        end
    endtask

    task automatic start_ramp(input logic from_park);
        real nominal;
        state     = RAMP;
        progress  = 0.0;
        marked_ns = $realtime;
        x         = 0.0;
        nominal   = ramp_ns();
        // Period noise is drawn once a cycle as a stretch of its ramp
        stretch   = 1.0;
        if (nominal > 0.0 && JITTER_S > 0.0 && noise_scale > 0.0) begin
            stretch = 1.0 + noise_scale * JITTER_S * 1e9 * gaussian() / nominal;
            if (stretch < 0.1)
                stretch = 0.1;
            drawn_ns = drawn_ns + (stretch - 1.0) * nominal;
        end
        // A trial's first ramp carries the whole trial bias of its group
        if (from_park && nominal > 0.0)
            stretch = stretch + n * (nominal + T_D_S * 1e9) * TRIAL_BIAS / nominal;
        schedule_trip();
    endtask

    task automatic stop_oscillator();
        serial   = serial + 1;
        trip_due = serial;
        fire_due = serial;
        end_due  = serial;
        state    = HELD;
        x        = 0.0;
        cmp      = 1'b0;
        pgb      = 1'b1;
    endtask

    initial begin
        seed       = SEED;
        serial     = 0;
        trip_due   = -1;
        fire_due   = -1;
        end_due    = -1;
        trip_token = 0;
        fire_token = 0;
        end_token  = 0;
        progress   = 0.0;
        stretch    = 1.0;
        noise_scale = 1.0;
        drawn_ns   = 0.0;
        state      = HELD;
        x          = 0.0;
        cmp        = 1'b0;
        pgb        = 1'b1;
        period     = -1.0;
    end

    // ------------------------------------------------------------------------
    // Ramp, trip and reset
    // ------------------------------------------------------------------------

    assign p = sel ? refl : cmp;

    always @(cc or cf or ct or band or park or vreg or drift or leakage_drift or n) begin
        period = code_period();
        if (state == RAMP) begin
            if (ramp_ns() > 0.0 && stretch > 0.0)
                progress = progress + ($realtime - marked_ns) / (ramp_ns() * stretch);
            marked_ns = $realtime;
            if (progress > 1.0)
                progress = 1.0;
            schedule_trip();
        end
    end

    always @(trip_token) begin
        if (trip_token == trip_due && state == RAMP) begin
            state = TRIPPED;
            x     = V_TRIP_V;
            cmp   = 1'b1;
        end
    end

    always @(posedge p) begin
        if (en_osc === 1'b1 && (state == HELD || state == RAMP || state == TRIPPED)) begin
            state    = FIRING;
            serial   = serial + 1;
            fire_due = serial;
            trip_due = -1;
            fire_token <= #(T_PULSE_S * 1e9) serial;
        end
    end

    always @(fire_token) begin
        if (fire_token == fire_due && state == FIRING) begin
            state    = RESET;
            x        = 0.0;
            cmp      = 1'b0;
            pgb      = 1'b0;
            fired_ns = $realtime;
            serial   = serial + 1;
            end_due  = serial;
            end_token <= #(T_RESET_S * 1e9) serial;
        end
    end

    always @(end_token) begin
        if (end_token == end_due && state == RESET) begin
            pgb = 1'b1;
            if (en_osc !== 1'b1 || hold === 1'b1)
                state = HELD;
            else
                start_ramp(1'b0);
        end
    end

    // ------------------------------------------------------------------------
    // Hold and enable
    // ------------------------------------------------------------------------
    // NTH rises on the same reset edge that releases X, so a ramp that it
    // finds running is cancelled in the same time step.

    always @(posedge hold) begin
        if (state == RAMP || state == TRIPPED)
            stop_oscillator();
    end

    always @(negedge en_osc) begin
        stop_oscillator();
    end

    always @(negedge hold or posedge en_osc) begin
        if (state == HELD && en_osc === 1'b1 && hold !== 1'b1)
            start_ramp(1'b1);
    end

    // ------------------------------------------------------------------------
    // Assertions
    // ------------------------------------------------------------------------

    initial begin
        if (!(T_D_S > T_RESET_S && T_RESET_S > 0.0))
            $fatal(1, "dclo_model: need t_d > reset width > 0 (%g, %g)", T_D_S, T_RESET_S);
        if (!(Q_BAND0_C > 0.0 && Q_BAND1_C > Q_BAND0_C))
            $fatal(1, "dclo_model: band charges %g, %g C are not rising", Q_BAND0_C, Q_BAND1_C);
        if (!(I_CT_A > 0.0 && I_CF_A > I_CT_A && I_CC0_A > I_CF_A))
            $fatal(1, "dclo_model: unit currents are not ordered coarse > fine > finer");
        if (JITTER_S < 0.0)
            $fatal(1, "dclo_model: JITTER_S is negative");
    end

    always @(posedge pgb) begin
        if ($realtime - fired_ns < 0.99 * T_RESET_S * 1e9)
            $error("dclo_model: reset of %g ns is shorter than %g ns at %t",
                   $realtime - fired_ns, T_RESET_S * 1e9, $realtime);
    end

    always @(ct) begin
        if ((^ct) !== 1'bx && (ct & (ct + 32'd1)) != 32'd0)
            $error("dclo_model: CT %h is not a thermometer code at %t", ct, $realtime);
    end

    always @(posedge en_osc) begin
        if ($abs(vreg - VREG_NOM_V) > 0.05 * VREG_NOM_V)
            $error("dclo_model: EN_OSC rose with VREG at %g V at %t", vreg, $realtime);
    end

endmodule
