// -----------------------------------------------------------------------------
// sequencer.sv             bring-up states with time-outs
// -----------------------------------------------------------------------------
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [31:0] limits,
    input  logic        skip_cal,
    input  logic        skip_sweep,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        sweep_done,
    input  logic        sweep_fail,
    input  logic        settled,
    input  logic        word_valid,
    input  logic        prbs_locked,
    input  logic        prbs_error,
    output logic        cal_start,
    output logic        sweep_start,
    output logic        lms_load,
    output logic        lms_enable,
    output logic        mute,
    output logic        checker_enable,
    output logic        reseed,
    output logic [2:0]  state,
    output logic        ready,
    output logic        timeout,
    output logic [2:0]  timeout_state
);

    localparam logic [2:0]  RESET        = 3'd0;
    localparam logic [2:0]  OFFSET_CAL   = 3'd1;
    localparam logic [2:0]  CTLE_SWEEP   = 3'd2;
    localparam logic [2:0]  ADAPT        = 3'd3;
    localparam logic [2:0]  CHECK        = 3'd4;
    localparam logic [2:0]  READY        = 3'd5;
    localparam logic [2:0]  FAILED       = 3'd6;

    localparam logic [13:0] RESET_CYCLES = 14'd16;
    localparam logic [11:0] CLEAN_WORDS  = 12'd2048;

    // Cycles in the state, saturating
    logic [13:0] elapsed;
    logic [7:0]  limit;
    logic        expired, entered;

    assign limit   = (state == OFFSET_CAL) ? limits[7:0]   :
                     (state == CTLE_SWEEP) ? limits[15:8]  :
                     (state == ADAPT)      ? limits[23:16] : limits[31:24];

    // Done, fail and settled are ignored in the first cycle of a state. The loops clear them only on the edge that
    // takes the start or load pulse, so until then they still show the last run.
    assign expired = elapsed[13:6] >= limit;
    assign entered = elapsed == 14'd0;

    // Words judged by the checker, one cycle behind the word
    logic        judged;
    logic [11:0] clean;

    // Next state
    logic [2:0]  next;
    logic        give_up;

    always_comb begin
        next    = state;
        give_up = 1'b0;
        case (state)
            RESET:
                if (elapsed >= RESET_CYCLES - 14'd1)
                    next = OFFSET_CAL;
            OFFSET_CAL:
                if (skip_cal)
                    next = CTLE_SWEEP;
                else if (!entered && cal_fail)
                    give_up = 1'b1;
                else if (!entered && cal_done)
                    next = CTLE_SWEEP;
                else if (expired)
                    give_up = 1'b1;
            CTLE_SWEEP:
                if (skip_sweep)
                    next = ADAPT;
                else if (!entered && sweep_fail)
                    give_up = 1'b1;
                else if (!entered && sweep_done)
                    next = ADAPT;
                else if (expired)
                    give_up = 1'b1;
            ADAPT:
                if (!entered && settled)
                    next = CHECK;
                else if (expired)
                    give_up = 1'b1;
            CHECK:
                if (clean == CLEAN_WORDS - 12'd1 && judged && prbs_locked && !prbs_error)
                    next = READY;
                else if (expired)
                    give_up = 1'b1;
            default: ;
        endcase
        if (give_up)
            next = FAILED;
        if (restart)
            next = RESET;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            elapsed       <= 14'd0;
            timeout       <= 1'b0;
            timeout_state <= 3'd0;
            cal_start     <= 1'b0;
            sweep_start   <= 1'b0;
            lms_load      <= 1'b0;
            reseed        <= 1'b0;
            judged        <= 1'b0;
            clean         <= 12'd0;
        end else begin
            state       <= next;
            cal_start   <= 1'b0;
            sweep_start <= 1'b0;
            lms_load    <= 1'b0;
            reseed      <= 1'b0;
            judged      <= word_valid;

            if (next != state || restart)
                elapsed <= 14'd0;
            else if (elapsed != 14'h3fff)
                elapsed <= elapsed + 14'd1;

            // Entry actions
            if (next != state || restart) begin
                cal_start   <= next == OFFSET_CAL && !skip_cal;
                sweep_start <= next == CTLE_SWEEP && !skip_sweep;
                lms_load    <= next == CTLE_SWEEP || next == ADAPT;
            end

            if (restart) begin
                timeout       <= 1'b0;
                timeout_state <= 3'd0;
            end else if (give_up) begin
                timeout       <= 1'b1;
                timeout_state <= state;
            end

            // Clean words after lock, counted again after any error
            if (state == CHECK && next == CHECK && prbs_error) begin
                clean  <= 12'd0;
                reseed <= 1'b1;
            end else if (state != CHECK || next != CHECK || !prbs_locked) begin
                clean <= 12'd0;
            end else if (judged) begin
                clean <= clean + 12'd1;
            end
        end
    end

    assign ready          = state == READY;
    assign mute           = state == RESET || state == OFFSET_CAL;
    assign lms_enable     = state == ADAPT || state == CHECK || state == READY;
    assign checker_enable = state == CHECK || state == READY;

endmodule
