// ----------------------------------------------------------------------------
// regs.sv  register block of the DAPLO control logic
// ----------------------------------------------------------------------------

module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        band,
    input  logic        inj_en,
    input  logic [12:0] cc,
    input  logic [5:0]  cf,
    input  logic [5:0]  ct_count,

    input  logic        cal_busy,
    input  logic        cal_done,
    input  logic [3:0]  r_found,
    input  logic [4:0]  q_found,
    input  logic signed [9:0] offset_found,

    output logic [3:0]  n,
    output logic [7:0]  wait_cycles,
    output logic [3:0]  d,
    output logic [3:0]  r_units,
    output logic [4:0]  q_units,
    output logic [4:0]  loss_run,
    output logic [6:0]  lock_window,
    output logic signed [9:0] trial_offset,
    output logic        offset_valid,
    output logic        n_written
);

    // ------------------------------------------------------------------------
    // Addresses and reset values
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_N      = 4'h0;
    localparam logic [3:0] ADDR_WAIT   = 4'h1;
    localparam logic [3:0] ADDR_D      = 4'h2;
    localparam logic [3:0] ADDR_R      = 4'h3;
    localparam logic [3:0] ADDR_Q      = 4'h4;
    localparam logic [3:0] ADDR_LOSS   = 4'h5;
    localparam logic [3:0] ADDR_OFFSET = 4'h6;
    localparam logic [3:0] ADDR_WINDOW = 4'h7;
    localparam logic [3:0] ADDR_STATUS = 4'h8;
    localparam logic [3:0] ADDR_CC     = 4'h9;
    localparam logic [3:0] ADDR_FINE   = 4'hA;

    localparam logic [3:0] RESET_N     = 4'd10;
    localparam logic [7:0] RESET_WAIT  = 8'd64;
    localparam logic [3:0] RESET_D     = 4'd1;
    localparam logic [3:0] RESET_R     = 4'd6;
    localparam logic [4:0] RESET_Q     = 5'd5;
    localparam logic [4:0] RESET_LOSS  = 5'd31;
    localparam logic [6:0] RESET_WINDOW = 7'd0;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // A value of N outside 8..12 is dropped, so the divider never sees a
    // ratio that the code space was not sized for.

    logic n_valid;

    assign n_valid = (wdata[3:0] >= 4'd8) && (wdata[3:0] <= 4'd12);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n           <= RESET_N;
            wait_cycles <= RESET_WAIT;
            d           <= RESET_D;
            r_units     <= RESET_R;
            q_units     <= RESET_Q;
            loss_run    <= RESET_LOSS;
            lock_window <= RESET_WINDOW;
            trial_offset <= '0;
            offset_valid <= 1'b0;
            n_written   <= 1'b0;
        end else begin
            n_written <= 1'b0;

            // A write at the same edge as a calibration result wins
            if (cal_done) begin
                r_units      <= r_found;
                q_units      <= q_found;
                trial_offset <= offset_found;
                offset_valid <= 1'b1;
            end

            if (write) begin
                case (addr)
                    ADDR_N: begin
                        if (n_valid) begin
                            n         <= wdata[3:0];
                            n_written <= 1'b1;
                        end
                    end
                    ADDR_WAIT: wait_cycles <= wdata[7:0];
                    ADDR_D:    d           <= wdata[3:0];
                    ADDR_R:    r_units     <= wdata[3:0];
                    ADDR_Q:    q_units     <= wdata[4:0];
                    ADDR_LOSS: loss_run    <= wdata[4:0];
                    ADDR_WINDOW: lock_window <= wdata[6:0];
                    ADDR_OFFSET: begin
                        trial_offset <= wdata[9:0];
                        offset_valid <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    logic [15:0] selected;

    always_comb begin
        case (addr)
            ADDR_N:      selected = {12'd0, n};
            ADDR_WAIT:   selected = {8'd0, wait_cycles};
            ADDR_D:      selected = {12'd0, d};
            ADDR_R:      selected = {12'd0, r_units};
            ADDR_Q:      selected = {11'd0, q_units};
            ADDR_LOSS:   selected = {11'd0, loss_run};
            ADDR_WINDOW: selected = {9'd0, lock_window};
            ADDR_OFFSET: selected = {6'd0, trial_offset};
            ADDR_STATUS: selected = {6'd0, cal_busy, offset_valid, inj_en, band, cal_fail, lock, state};
            ADDR_CC:     selected = {3'd0, cc};
            ADDR_FINE:   selected = {2'd0, ct_count, 2'd0, cf};
            default:     selected = 16'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 16'd0;
        else if (read)
            rdata <= selected;
    end

endmodule
