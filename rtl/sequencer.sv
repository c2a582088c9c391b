// ----------------------------------------------------------------------------
// sequencer.sv  start-up, calibration, relock and standby sequencer
// ----------------------------------------------------------------------------

module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        standby,
    input  logic        early,
    input  logic        parked,
    input  logic        parked_now,
    input  logic        last_cycle,
    input  logic        n_written,

    input  logic [7:0]  wait_cycles,
    input  logic [3:0]  r_units,
    input  logic [4:0]  q_units,
    input  logic [4:0]  loss_run,
    input  logic signed [9:0] trial_offset,
    input  logic        offset_valid,

    input  logic        cal_hold,
    input  logic        cal_step_request,
    input  logic [5:0]  cal_step_cf,
    input  logic [12:0] cal_step_cc,
    input  logic [5:0]  cal_step_ct,
    output logic        cal_start,
    output logic        cal_step_taken,

    input  logic [5:0]  ct_count,
    input  logic        decision,
    input  logic        decision_early,
    input  logic        at_low,
    input  logic        at_high,
    input  logic        lock_found,

    output logic        en_reg,
    output logic        en_osc,
    output logic        trial,
    output logic        inj_en,
    output logic        arm,
    output logic        band,
    output logic [12:0] cc,
    output logic [5:0]  cf,
    output logic [5:0]  ct_value,

    output logic        track_enable,
    output logic        track_primed,
    output logic [5:0]  ct_start,
    output logic        lock_enable,

    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail,
    output logic [3:0]  state_code
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        OFF    = 4'd0,
        WAIT   = 4'd1,
        BAND   = 4'd2,
        COARSE = 4'd3,
        FINE   = 4'd4,
        SEARCH = 4'd5,
        PROBE  = 4'd6,
        TRACK  = 4'd7,
        STEP   = 4'd8,
        FAIL   = 4'd9
    } state_t;

    localparam logic [12:0] CC_RESET     = 13'd4096;
    localparam logic [12:0] CC_MAX       = 13'd8191;
    localparam logic [5:0]  CF_MID       = 6'd32;
    localparam logic [5:0]  CF_MAX       = 6'd63;
    localparam logic [5:0]  CF_HALF      = 6'd32;
    localparam logic [5:0]  CF_EDGE      = 6'd8;
    localparam logic [5:0]  CT_MID       = 6'd16;
    localparam logic [5:0]  CT_HALF      = 6'd16;
    localparam logic [5:0]  CT_LOW       = 6'd12;
    localparam logic [5:0]  CT_HIGH      = 6'd20;
    localparam logic [5:0]  CT_TOP       = 6'd32;
    localparam logic [5:0]  CT_AFTER_SAR = 6'd12;

    // Band trial codes. The large band (BAND high) is kept when it is still
    // fast at three quarters of the coarse range, and the small band when it
    // is slow at CC = 128, which keeps the finer step and the reverse leakage
    // of the small band within their budgets.
    localparam logic [12:0] BAND_LARGE_CC = 13'd6144;
    localparam logic [12:0] BAND_SMALL_CC = 13'd128;

    // Trial phases
    localparam logic [2:0] SETUP     = 3'd0;
    localparam logic [2:0] ARMED     = 3'd1;
    localparam logic [2:0] RUN       = 3'd2;
    localparam logic [2:0] DECIDE    = 3'd3;
    localparam logic [2:0] FLUSH_OFF = 3'd4;
    localparam logic [2:0] FLUSH_ON  = 3'd5;
    localparam logic [2:0] PARK_WAIT = 3'd6;

    // REF cycles that a launch waits for a slow trial to park by itself
    localparam logic [7:0] PARK_CYCLES = 8'd4;

    state_t      state;
    logic [2:0]  phase;
    logic [1:0]  substep;
    logic [7:0]  wait_count;
    logic [12:0] bit_mask;
    logic [5:0]  probe_ct;
    logic [5:0]  search_base;
    logic [3:0]  search_code;
    logic        search_wide;
    logic        use_tracker;
    logic        lock_held;
    logic        calibrated;
    logic        after_coarse;
    logic [1:0]  bands_tried;
    logic [1:0]  retries;
    logic        first_early;
    logic [1:0]  skip;
    logic        relocking;
    logic        quick;
    logic        fast;
    logic [4:0]  run;
    logic        last_sign;
    logic        have_sign;

    assign state_code = state;
    assign ct_start   = probe_ct;
    assign ct_value   = use_tracker ? ct_count : probe_ct;

    // A trial whose oscillator is parked already when REF rises to judge it
    // ran N - 1 cycles within half a REF period. Its last cycle ended on the
    // rise of SEL while REF was still high, out of sight of the phase
    // detector, so EARLY reads slow. NTH is taken straight at that REF edge,
    // because the park can fall within nanoseconds of the falling edge, and
    // such a trial is taken as fast.
    assign fast = early || quick;

    // ------------------------------------------------------------------------
    // Successive approximation steps
    // ------------------------------------------------------------------------

    logic [12:0] coarse_first, coarse_next, coarse_mask;
    logic        coarse_last, coarse_floor, coarse_ceiling;
    logic [5:0]  fine_first, fine_next, fine_mask;
    logic        fine_last, fine_floor, fine_ceiling;
    logic [3:0]  search_next, search_mask;
    logic        search_last;
    logic [3:0]  search_start;
    logic signed [10:0] cf_shifted;
    logic signed [10:0] cf_moved;
    logic [5:0]  cf_offset;
    logic [12:0] cc_offset;

    // ------------------------------------------------------------------------
    // Trial offset on the fine SAR result
    // ------------------------------------------------------------------------
    // An offset that takes CF past a limit moves CC by as many LSBs as bring
    // CF back into range, Q fine LSBs each.

    assign cf_shifted = $signed({5'b00000, fine_next}) + 11'(trial_offset);

    logic [9:0]  below;
    logic [9:0]  above;
    logic [9:0]  spill;

    assign below = (cf_shifted < 0) ? 10'(-cf_shifted) : 10'd0;
    assign above = (cf_shifted > 11'sd63) ? 10'(cf_shifted - 11'sd63) : 10'd0;

    always_comb begin
        spill     = '0;
        cf_moved  = cf_shifted;
        cc_offset = cc;
        if (q_units != 5'd0 && below != 10'd0) begin
            spill = (below + 10'(q_units) - 10'd1) / 10'(q_units);
            if (cc < 13'(spill))
                spill = 10'(cc);
            cf_moved  = cf_shifted + 11'(spill) * 11'(q_units);
            cc_offset = cc - 13'(spill);
        end else if (q_units != 5'd0 && above != 10'd0) begin
            spill = (above + 10'(q_units) - 10'd1) / 10'(q_units);
            if (CC_MAX - cc < 13'(spill))
                spill = 10'(CC_MAX - cc);
            cf_moved  = cf_shifted - 11'(spill) * 11'(q_units);
            cc_offset = cc + 13'(spill);
        end
    end

    assign cf_offset = (cf_moved < 0) ? 6'd0 : (cf_moved > 11'sd63) ? CF_MAX : cf_moved[5:0];

    // The cold start searches CT from 16 to 23, because the fine SAR leaves
    // the flip within R of 16. Relock searches a whole half of the range.
    assign search_start = search_wide ? 4'b1000 : 4'b0100;

    sar #(.WIDTH(13)) coarse_sar (
        .code       (cc),
        .bit_mask   (bit_mask),
        .early      (fast),
        .first_code (coarse_first),
        .next_code  (coarse_next),
        .next_mask  (coarse_mask),
        .last       (coarse_last),
        .at_floor   (coarse_floor),
        .at_ceiling (coarse_ceiling)
    );

    sar #(.WIDTH(6)) fine_sar (
        .code       (cf),
        .bit_mask   (bit_mask[5:0]),
        .early      (fast),
        .first_code (fine_first),
        .next_code  (fine_next),
        .next_mask  (fine_mask),
        .last       (fine_last),
        .at_floor   (fine_floor),
        .at_ceiling (fine_ceiling)
    );

    sar #(.WIDTH(4)) search_sar (
        .code       (search_code),
        .bit_mask   (bit_mask[3:0]),
        .early      (state == PROBE ? early : fast),
        .first_code (),
        .next_code  (search_next),
        .next_mask  (search_mask),
        .last       (search_last),
        .at_floor   (),
        .at_ceiling ()
    );

    // ------------------------------------------------------------------------
    // Steps of the fine code with injection on
    // ------------------------------------------------------------------------
    // At the end of the finer range CF moves one LSB toward the drift and CT
    // moves back by R. Once CF comes within CF_EDGE of a limit, CC takes one
    // LSB as well and CF moves back by Q.

    logic        step_down;
    logic        step_possible;
    logic [5:0]  cf_stepped;
    logic [5:0]  cf_target;
    logic [12:0] cc_target;
    logic [5:0]  ct_target;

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
    // Tracking decisions
    // ------------------------------------------------------------------------

    logic       centred;
    logic       want_step;
    logic [4:0] run_next;
    logic       lost;

    assign centred   = (ct_count >= CT_LOW) && (ct_count <= CT_HIGH);
    assign want_step = use_tracker && (at_low || at_high);
    assign step_down = standby ? (ct_count < CT_LOW) : at_low;

    assign run_next = !(have_sign && last_sign == decision_early) ? 5'd1
                    : (run == 5'd31) ? run : run + 5'd1;

    // A REF edge that finds the divider short of its last cycle ends lock at
    // once. At half the frequency every other edge does, while the edges in
    // between judge groups of two REF periods and keep the signs alternating.
    assign lost = use_tracker && lock
               && ((decision && run_next >= loss_run) || !last_cycle);

    // lock_detect may drop its own lock after eight decisions of one sign,
    // so lock_held keeps the declared lock until the LOSS run is reached.
    assign lock = lock_enable && (lock_held || lock_found);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // A trial is launched with its codes in place. The oscillator must be
    // parked at that moment, because a slow trial that is still counting
    // would end on a later REF edge and be read as the next trial's result.
    // When NTH shows no park, the launch waits up to PARK_CYCLES for the
    // trial to end by itself. After that EN_OSC is dropped for one REF
    // cycle, which presets the divider's park, and ARM is raised one REF
    // cycle after EN_OSC rises again. EN_OSC is dropped only for a very slow
    // oscillator, because a drop that meets a reset pulse cuts it short.
    //
    // NTH is also high while EN_OSC is low, with no trial behind it, so a
    // launch with EN_OSC low raises EN_OSC first and never reads NTH.

    always_ff @(posedge clk or negedge rst_n) begin : sequence_flow
        logic launch;
        logic leave_tracking;
        logic hand_over;

        launch         = 1'b0;
        leave_tracking = 1'b0;
        hand_over      = 1'b0;

        if (!rst_n) begin
            state        <= OFF;
            phase        <= SETUP;
            substep      <= 2'd0;
            wait_count   <= 8'd0;
            bit_mask     <= 13'd0;
            probe_ct     <= CT_MID;
            search_base  <= CT_MID;
            search_code  <= 4'd0;
            search_wide  <= 1'b0;
            use_tracker  <= 1'b0;
            lock_held    <= 1'b0;
            calibrated   <= 1'b0;
            after_coarse <= 1'b0;
            bands_tried  <= 2'b00;
            retries      <= 2'd0;
            first_early  <= 1'b0;
            skip         <= 2'd0;
            relocking    <= 1'b0;
            cal_start    <= 1'b0;
            cal_step_taken <= 1'b0;
            track_primed <= 1'b0;
            quick        <= 1'b0;
            run          <= 5'd0;
            last_sign    <= 1'b0;
            have_sign    <= 1'b0;
            en_reg       <= 1'b0;
            en_osc       <= 1'b0;
            trial        <= 1'b0;
            inj_en       <= 1'b0;
            arm          <= 1'b0;
            band         <= 1'b0;
            cc           <= CC_RESET;
            cf           <= CF_MID;
            track_enable <= 1'b0;
            lock_enable  <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            loss_of_lock   <= 1'b0;
            cal_start      <= 1'b0;
            cal_step_taken <= 1'b0;

            // Trial phases between launch and decision
            if (trial) begin
                case (phase)
                    ARMED: begin
                        arm   <= 1'b0;
                        phase <= RUN;
                    end
                    RUN: begin
                        quick <= parked_now;
                        phase <= DECIDE;
                    end
                    FLUSH_OFF: begin
                        en_osc <= 1'b1;
                        phase  <= FLUSH_ON;
                    end
                    FLUSH_ON: begin
                        arm   <= 1'b1;
                        phase <= ARMED;
                    end
                    PARK_WAIT: begin
                        if (parked) begin
                            arm   <= 1'b1;
                            phase <= ARMED;
                        end else if (wait_count >= PARK_CYCLES) begin
                            en_osc <= 1'b0;
                            phase  <= FLUSH_OFF;
                        end else begin
                            wait_count <= wait_count + 8'd1;
                        end
                    end
                    default: ;
                endcase
            end

            case (state)

                // ------------------------------------------------------------
                // Standby and regulator wait
                // ------------------------------------------------------------

                OFF: begin
                    if (n_written)
                        calibrated <= 1'b0;
                    en_reg <= !standby;
                    if (!standby) begin
                        wait_count <= 8'd0;
                        state      <= WAIT;
                    end
                end

                WAIT: begin
                    if (n_written)
                        calibrated <= 1'b0;
                    if (standby) begin
                        en_osc <= 1'b0;
                        inj_en <= 1'b0;
                        state  <= OFF;
                    end else if (calibrated && !n_written) begin
                        // Relock runs with injection on. INJ_EN rises two REF
                        // cycles before the wait ends and EN_OSC one, so the
                        // divider has latched injection when the oscillator
                        // starts and the first judged group begins with the
                        // last REF edge of the wait.
                        if (wait_count + 8'd2 >= wait_cycles)
                            inj_en <= 1'b1;
                        if (inj_en && wait_count + 8'd1 >= wait_cycles)
                            en_osc <= 1'b1;
                        if (en_osc && wait_count >= wait_cycles) begin
                            probe_ct <= CT_MID;
                            substep  <= 2'd0;
                            skip     <= 2'd1;
                            state    <= PROBE;
                        end else begin
                            wait_count <= wait_count + 8'd1;
                        end
                    end else if (wait_count >= wait_cycles) begin
                        trial  <= 1'b1;
                        inj_en <= 1'b0;
                        phase  <= SETUP;
                        state  <= BAND;
                    end else begin
                        wait_count <= wait_count + 8'd1;
                    end
                end

                // ------------------------------------------------------------
                // Band choice
                // ------------------------------------------------------------

                BAND: begin
                    if (phase == SETUP) begin
                        relocking   <= 1'b0;
                        band        <= 1'b1;
                        cc          <= BAND_LARGE_CC;
                        cf          <= CF_MID;
                        probe_ct    <= CT_MID;
                        bands_tried <= 2'b00;
                        substep     <= 2'd0;
                        launch       = 1'b1;
                    end else if (phase == DECIDE) begin
                        if (substep == 2'd0 && fast) begin
                            band    <= 1'b0;
                            cc      <= BAND_SMALL_CC;
                            substep <= 2'd1;
                            launch   = 1'b1;
                        end else begin
                            // Slow in the large band, or fast in the small one
                            band  <= (substep == 2'd0) ? 1'b0 : fast;
                            phase <= SETUP;
                            state <= COARSE;
                        end
                    end
                end

                // ------------------------------------------------------------
                // Coarse SAR
                // ------------------------------------------------------------

                COARSE: begin
                    if (phase == SETUP) begin
                        cc       <= coarse_first;
                        cf       <= CF_MID;
                        probe_ct <= CT_MID;
                        bit_mask <= coarse_first;
                        launch    = 1'b1;
                    end else if (phase == DECIDE) begin
                        cc       <= coarse_next;
                        bit_mask <= coarse_mask;
                        if (!coarse_last) begin
                            launch = 1'b1;
                        end else if (coarse_floor || coarse_ceiling) begin
                            // This band cannot reach the target
                            bands_tried <= bands_tried | (band ? 2'b10 : 2'b01);
                            phase       <= SETUP;
                            if (bands_tried[!band]) begin
                                en_osc   <= 1'b0;
                                trial    <= 1'b0;
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                band  <= !band;
                                state <= COARSE;
                            end
                        end else begin
                            // The first fine trial is launched at once
                            after_coarse <= 1'b1;
                            cf           <= fine_first;
                            probe_ct     <= CT_MID;
                            bit_mask     <= 13'(fine_first);
                            launch        = 1'b1;
                            state        <= FINE;
                        end
                    end
                end

                // ------------------------------------------------------------
                // Fine SAR
                // ------------------------------------------------------------

                FINE: begin
                    if (phase == SETUP) begin
                        cf       <= fine_first;
                        probe_ct <= CT_MID;
                        bit_mask <= 13'(fine_first);
                        launch    = 1'b1;
                    end else if (phase == DECIDE) begin
                        cf       <= fine_next;
                        bit_mask <= 13'(fine_mask);
                        if (!fine_last) begin
                            launch = 1'b1;
                        end else if ((fine_floor || fine_ceiling) && after_coarse
                                     && retries == 2'd3) begin
                            // A fine SAR that keeps ending at a limit right
                            // after the coarse SAR means a band that does not
                            // reach, so the other band is tried.
                            bands_tried <= bands_tried | (band ? 2'b10 : 2'b01);
                            phase       <= SETUP;
                            if (bands_tried[!band]) begin
                                en_osc   <= 1'b0;
                                trial    <= 1'b0;
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                band  <= !band;
                                state <= COARSE;
                            end
                        end else if (fine_floor || fine_ceiling) begin
                            // Noisy decisions can end one fine SAR at a limit,
                            // so the coarse SAR runs again up to three times
                            if (after_coarse)
                                retries <= retries + 2'd1;
                            phase <= SETUP;
                            state <= BAND;
                        end else if (relocking && offset_valid) begin
                            // The trial result is moved by the offset measured
                            // at cold start. That leaves the injected flip
                            // within R and the rounding of the offset around
                            // 16 to 16 + R, and CT is searched from 12 to 27
                            // with injection on. The first injected group
                            // starts from park and is not judged.
                            cf          <= cf_offset;
                            cc          <= cc_offset;
                            trial       <= 1'b0;
                            inj_en      <= 1'b1;
                            search_base <= CT_AFTER_SAR;
                            search_code <= 4'b1000;
                            bit_mask    <= 13'd8;
                            probe_ct    <= CT_AFTER_SAR + 6'd8;
                            substep     <= 2'd2;
                            skip        <= 2'd3;
                            phase       <= SETUP;
                            state       <= PROBE;
                        end else begin
                            search_base <= CT_MID;
                            search_wide <= 1'b0;
                            phase       <= SETUP;
                            state       <= SEARCH;
                        end
                    end
                end

                // ------------------------------------------------------------
                // Binary search of CT
                // ------------------------------------------------------------

                SEARCH: begin
                    if (phase == SETUP) begin
                        search_code <= search_start;
                        probe_ct    <= search_base + 6'(search_start);
                        bit_mask    <= 13'(search_start);
                        launch       = 1'b1;
                    end else if (phase == DECIDE) begin
                        search_code <= search_next;
                        probe_ct    <= search_base + 6'(search_next);
                        bit_mask    <= 13'(search_mask);
                        if (!search_last) begin
                            launch = 1'b1;
                        end else begin
                            // The tracker starts one REF cycle after injection,
                            // so its first decision skips the group that
                            // starts from park.
                            trial        <= 1'b0;
                            inj_en       <= 1'b1;
                            lock_enable  <= 1'b1;
                            lock_held    <= 1'b0;
                            track_primed <= 1'b0;
                            cal_start    <= 1'b1;
                            relocking    <= 1'b0;
                            calibrated   <= 1'b1;
                            after_coarse <= 1'b0;
                            retries      <= 2'd0;
                            have_sign    <= 1'b0;
                            run          <= 5'd0;
                            phase        <= SETUP;
                            state        <= TRACK;
                        end
                    end
                end

                // ------------------------------------------------------------
                // Relock probes with injection on
                // ------------------------------------------------------------
                // A decision is taken every second REF edge, on the group that
                // ran wholly on the codes set at the decision before. The
                // stored codes at CT = 16 give the first sign, then CT = 0 or
                // 32 is probed toward it. A flip starts a 4-bit search in
                // that half, and no flip a probe of half the fine range, which
                // leads to the fine SAR or, with the band kept, the coarse SAR.

                PROBE: begin
                    if (skip != 2'd0) begin
                        skip <= skip - 2'd1;
                    end else if (!last_cycle) begin
                        // The judging edge found SEL low, so the group was
                        // not aligned to REF. The oscillator is then more than
                        // 1/(N-1) slow, or so fast that SEL rose while REF was
                        // high and the last cycle fired at once. EARLY cannot
                        // tell the two apart, and the coarse SAR in trials can.
                        inj_en       <= 1'b0;
                        trial        <= 1'b1;
                        after_coarse <= 1'b0;
                        relocking    <= 1'b1;
                        calibrated   <= 1'b0;
                        phase        <= SETUP;
                        state        <= COARSE;
                    end else begin
                        skip <= 2'd1;
                        case (substep)
                            2'd0: begin
                                first_early <= early;
                                probe_ct    <= early ? CT_MID - CT_HALF : CT_MID + CT_HALF;
                                substep     <= 2'd1;
                            end
                            2'd1: begin
                                if (early != first_early) begin
                                    search_base <= first_early ? CT_MID - CT_HALF : CT_MID;
                                    search_code <= 4'b1000;
                                    bit_mask    <= 13'd8;
                                    probe_ct    <= (first_early ? CT_MID - CT_HALF : CT_MID) + 6'd8;
                                    substep     <= 2'd2;
                                end else begin
                                    probe_ct   <= CT_MID;
                                    calibrated <= 1'b0;
                                    if (first_early)
                                        cf <= (cf < CF_HALF) ? 6'd0 : cf - CF_HALF;
                                    else
                                        cf <= (cf > CF_MAX - CF_HALF) ? CF_MAX : cf + CF_HALF;
                                    substep <= 2'd3;
                                end
                            end
                            2'd2: begin
                                search_code <= search_next;
                                probe_ct    <= search_base + 6'(search_next);
                                bit_mask    <= 13'(search_mask);
                                if (search_last)
                                    hand_over = 1'b1;
                            end
                            default: begin
                                inj_en       <= 1'b0;
                                trial        <= 1'b1;
                                after_coarse <= 1'b0;
                                relocking    <= 1'b1;
                                phase        <= SETUP;
                                if (early != first_early)
                                    state <= FINE;
                                else
                                    state <= COARSE;
                            end
                        endcase
                    end

                    // The tracker loads the searched code at the next edge and
                    // reads EARLY at the edge after, because that code is
                    // already in force for a whole group.
                    if (hand_over) begin
                        lock_enable  <= 1'b1;
                        lock_held    <= 1'b0;
                        track_enable <= 1'b1;
                        track_primed <= 1'b1;
                        relocking    <= 1'b0;
                        calibrated   <= 1'b1;
                        have_sign    <= 1'b0;
                        run          <= 5'd0;
                        state        <= TRACK;
                    end
                end

                // ------------------------------------------------------------
                // Tracking with injection on
                // ------------------------------------------------------------

                TRACK: begin
                    track_enable <= 1'b1;
                    use_tracker  <= track_enable;
                    if (use_tracker && decision) begin
                        run       <= run_next;
                        last_sign <= decision_early;
                        have_sign <= 1'b1;
                    end
                    if (lock_found)
                        lock_held <= 1'b1;

                    if (lost) begin
                        loss_of_lock <= 1'b1;
                        substep      <= 2'd0;
                        skip         <= 2'd1;
                        state        <= PROBE;
                        leave_tracking = 1'b1;
                    end else if (use_tracker && standby && centred) begin
                        en_osc <= 1'b0;
                        inj_en <= 1'b0;
                        state  <= OFF;
                        leave_tracking = 1'b1;
                    end else if (use_tracker && ((want_step && !cal_hold) || standby)) begin
                        if (step_possible) begin
                            // CF, CC and CT change together at this edge, and
                            // the tracker reloads CT two edges later
                            cc           <= cc_target;
                            cf           <= cf_target;
                            probe_ct     <= ct_target;
                            track_enable <= 1'b0;
                            use_tracker  <= 1'b0;
                            state        <= STEP;
                        end else if (standby) begin
                            en_osc <= 1'b0;
                            inj_en <= 1'b0;
                            state  <= OFF;
                            leave_tracking = 1'b1;
                        end else begin
                            // CF and CC are both at a limit, so the fine
                            // SAR runs again in trials
                            inj_en       <= 1'b0;
                            trial        <= 1'b1;
                            after_coarse <= 1'b0;
                            phase        <= SETUP;
                            state        <= FINE;
                            leave_tracking = 1'b1;
                        end
                    end else if (use_tracker && cal_step_request) begin
                        cc             <= cal_step_cc;
                        cf             <= cal_step_cf;
                        probe_ct       <= cal_step_ct;
                        track_enable   <= 1'b0;
                        use_tracker    <= 1'b0;
                        cal_step_taken <= 1'b1;
                        state          <= STEP;
                    end
                end

                STEP: begin
                    track_enable <= 1'b1;
                    track_primed <= 1'b1;
                    state        <= TRACK;
                end

                // ------------------------------------------------------------
                // Calibration failure
                // ------------------------------------------------------------

                FAIL: begin
                    en_reg <= !standby;
                end

                default: state <= OFF;

            endcase

            // ----------------------------------------------------------------
            // Launch of a trial
            // ----------------------------------------------------------------

            if (launch) begin
                arm <= 1'b0;
                if (parked && en_osc) begin
                    arm   <= 1'b1;
                    phase <= ARMED;
                end else if (en_osc) begin
                    wait_count <= 8'd0;
                    phase      <= PARK_WAIT;
                end else begin
                    phase <= FLUSH_OFF;
                end
            end

            // ----------------------------------------------------------------
            // Requests that override the sequence
            // ----------------------------------------------------------------
            // Standby in trials keeps the codes, and the relock probes find
            // out later whether they still hold. Tracking leaves through the
            // recentring steps above instead. EN_REG falls one REF cycle
            // after EN_OSC, in OFF.

            if (n_written && state != OFF && state != WAIT) begin
                trial        <= 1'b1;
                inj_en       <= 1'b0;
                arm          <= 1'b0;
                cal_fail     <= 1'b0;
                calibrated   <= 1'b0;
                retries      <= 2'd0;
                probe_ct     <= CT_MID;
                phase        <= SETUP;
                state        <= BAND;
                leave_tracking = 1'b1;
            end else if (standby && state != OFF && state != WAIT && state != FAIL
                         && state != TRACK && state != STEP) begin
                en_osc       <= 1'b0;
                trial        <= 1'b0;
                inj_en       <= 1'b0;
                arm          <= 1'b0;
                cal_fail     <= 1'b0;
                probe_ct     <= CT_MID;
                state        <= OFF;
            end

            if (leave_tracking) begin
                track_enable <= 1'b0;
                use_tracker  <= 1'b0;
                lock_enable  <= 1'b0;
                lock_held    <= 1'b0;
                probe_ct     <= CT_MID;
            end
        end
    end

endmodule
