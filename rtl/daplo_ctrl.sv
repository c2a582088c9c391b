// ----------------------------------------------------------------------------
// daplo_ctrl.sv  control logic top of DAPLO
// ----------------------------------------------------------------------------

module daplo_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        early,
    input  logic        nth,
    input  logic        seld,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    output logic        en_reg,
    output logic        en_osc,
    output logic        trial,
    output logic        inj_en,
    output logic        arm,
    output logic        band,
    output logic [3:0]  n,
    output logic [12:0] cc,
    output logic [5:0]  cf,
    output logic [31:0] ct,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail
);

    logic [7:0] wait_cycles;
    logic [3:0] d;
    logic [3:0] r_units;
    logic [4:0] q_units;
    logic [4:0] loss_run;
    logic [6:0] lock_window;
    logic signed [9:0] trial_offset;
    logic       offset_valid;
    logic       n_written;
    logic [3:0] state_code;

    logic [5:0] ct_count;
    logic [5:0] ct_value;
    logic [5:0] ct_start;
    logic       track_enable;
    logic       track_primed;
    logic       lock_enable;
    logic       decision;
    logic       decision_early;
    logic       at_low;
    logic       at_high;
    logic       lock_found;

    logic       cal_start;
    logic       cal_abort;
    logic       cal_busy;
    logic       cal_hold;
    logic       cal_step_request;
    logic [5:0] cal_step_cf;
    logic [12:0] cal_step_cc;
    logic [5:0] cal_step_ct;
    logic       cal_step_taken;
    logic       cal_done;
    logic [3:0] r_found;
    logic [4:0] q_found;
    logic signed [9:0] offset_found;

    // ------------------------------------------------------------------------
    // Input sampling
    // ------------------------------------------------------------------------
    // EARLY, NTH and SELD are taken on the falling edge of REF, half a period
    // away from the rising edge at which the phase detector writes EARLY and
    // SELD and the divider parks the oscillator.

    logic early_sampled;
    logic nth_sampled;
    logic seld_sampled;
    logic standby_meta;
    logic standby_sync;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sampled <= 1'b0;
            nth_sampled   <= 1'b0;
            seld_sampled  <= 1'b0;
        end else begin
            early_sampled <= early;
            nth_sampled   <= nth;
            seld_sampled  <= seld;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            standby_meta <= 1'b1;
            standby_sync <= 1'b1;
        end else begin
            standby_meta <= standby;
            standby_sync <= standby_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    regs regs (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .addr        (addr),
        .wdata       (wdata),
        .write       (write),
        .read        (read),
        .rdata       (rdata),
        .state       (state_code),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .band        (band),
        .inj_en      (inj_en),
        .cc          (cc),
        .cf          (cf),
        .ct_count    (ct_value),
        .cal_busy    (cal_busy),
        .cal_done    (cal_done),
        .r_found     (r_found),
        .q_found     (q_found),
        .offset_found (offset_found),
        .n           (n),
        .wait_cycles (wait_cycles),
        .d           (d),
        .r_units     (r_units),
        .q_units     (q_units),
        .loss_run    (loss_run),
        .lock_window (lock_window),
        .trial_offset (trial_offset),
        .offset_valid (offset_valid),
        .n_written   (n_written)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    sequencer sequencer (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .standby        (standby_sync),
        .early          (early_sampled),
        .parked         (nth_sampled),
        .parked_now     (nth),
        .last_cycle     (seld_sampled),
        .n_written      (n_written),
        .wait_cycles    (wait_cycles),
        .r_units        (r_units),
        .q_units        (q_units),
        .loss_run       (loss_run),
        .trial_offset   (trial_offset),
        .offset_valid   (offset_valid),
        .cal_hold       (cal_hold),
        .cal_step_request (cal_step_request),
        .cal_step_cf    (cal_step_cf),
        .cal_step_cc    (cal_step_cc),
        .cal_step_ct    (cal_step_ct),
        .cal_start      (cal_start),
        .cal_step_taken (cal_step_taken),
        .ct_count       (ct_count),
        .decision       (decision),
        .decision_early (decision_early),
        .at_low         (at_low),
        .at_high        (at_high),
        .lock_found     (lock_found),
        .en_reg         (en_reg),
        .en_osc         (en_osc),
        .trial          (trial),
        .inj_en         (inj_en),
        .arm            (arm),
        .band           (band),
        .cc             (cc),
        .cf             (cf),
        .ct_value       (ct_value),
        .track_enable   (track_enable),
        .track_primed   (track_primed),
        .ct_start       (ct_start),
        .lock_enable    (lock_enable),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock),
        .cal_fail       (cal_fail),
        .state_code     (state_code)
    );

    // ------------------------------------------------------------------------
    // Finer tracking and lock detection
    // ------------------------------------------------------------------------

    tracker tracker (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .enable         (track_enable),
        .primed         (track_primed),
        .early          (early_sampled),
        .ct_start       (ct_start),
        .d              (d),
        .ct_count       (ct_count),
        .ct             (),
        .decision       (decision),
        .decision_early (decision_early),
        .at_low         (at_low),
        .at_high        (at_high)
    );

    // lock_detect declares lock. Its own loss output keeps the fixed run of
    // eight, so the sequencer applies the run from the LOSS register instead.
    lock_detect lock_detect (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .enable         (lock_enable),
        .window         (lock_window),
        .decision       (decision),
        .decision_early (decision_early),
        .lock           (lock_found),
        .loss_of_lock   ()
    );

    // ------------------------------------------------------------------------
    // Ratios and trial offset at cold start
    // ------------------------------------------------------------------------
    // Standby or the end of tracking stops a calibration, and the registers
    // keep their values.

    assign cal_abort = !lock_enable || standby_sync;

    calibrate calibrate (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .start        (cal_start),
        .abort        (cal_abort),
        .search_ct    (ct_value),
        .decision     (decision),
        .locked       (lock),
        .ct_count     (ct_count),
        .cf           (cf),
        .cc           (cc),
        .r_units      (r_units),
        .busy         (cal_busy),
        .hold_steps   (cal_hold),
        .step_request (cal_step_request),
        .step_cf      (cal_step_cf),
        .step_cc      (cal_step_cc),
        .step_ct      (cal_step_ct),
        .step_taken   (cal_step_taken),
        .done         (cal_done),
        .r_found      (r_found),
        .q_found      (q_found),
        .offset_found (offset_found)
    );

    // ------------------------------------------------------------------------
    // Thermometer code
    // ------------------------------------------------------------------------

    always_comb begin
        for (int i = 0; i < 32; i++)
            ct[i] = (6'(i) < ct_value);
    end

endmodule
