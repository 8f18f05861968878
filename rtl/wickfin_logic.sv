// -----------------------------------------------------------------------------
// wickfin_logic.sv         receiver logic top
// -----------------------------------------------------------------------------
module wickfin_logic #(
    parameter logic TAP_SIGN_SUBTRACT = 1'b1
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [3:0]  data0,
    input  logic [3:0]  data1,
    input  logic [3:0]  err0,
    input  logic [3:0]  err1,
    output logic        clk_logic,
    output logic [4:0]  vga_code,
    output logic [3:0]  ctle_code,
    output logic [5:0]  tap,
    output logic        tap_sign,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_e1,
    output logic [31:0] word,
    output logic        word_valid,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        ready,
    output logic        timeout,
    output logic [2:0]  state
);

    // LMS start values
    localparam logic [4:0] VGA_START = 5'd16;
    localparam logic [6:0] TAP_START = 7'd0;

    // A gain that has needed more than this code since ADAPT began leaves under 3 dB for drift, which
    // puts the channel beyond reach: ADAPT then waits for its time-out.
    localparam logic [4:0] GAIN_CEILING = 5'd28;

    // Reset and clocks
    logic        rst_sync_n;
    logic        clk_div4;

    // Words
    logic [31:0] data_word;
    logic [31:0] err_word;
    logic        prev_word_valid;

    // Register fields; unmapped bits of OVERRIDE and TRIMS are held at zero by regs
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] override_word;
    logic [31:0] trims_override;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        prbs31;
    logic        restart;
    logic [6:0]  target;
    logic [31:0] limits;
    logic [31:0] codes_value;
    logic [31:0] trims_value;
    logic [31:0] status_value;
    logic [31:0] error_count;
    logic [31:0] bit_count;

    // Sequencer
    logic        cal_start;
    logic        sweep_start;
    logic        lms_load;
    logic        lms_enable;
    logic        mute;
    logic        checker_enable;
    logic        reseed;
    logic [2:0]  timeout_state;

    // The sequencer works from done and fail, so the sweep's busy flag is left unused
    /* verilator lint_off UNUSEDSIGNAL */
    logic        sweep_busy;
    /* verilator lint_on UNUSEDSIGNAL */

    // Offset calibration
    logic        cal_busy;
    logic        cal_done;
    logic        cal_fail;
    logic [3:0]  cal_failed;
    logic [6:0]  cal_d0;
    logic [6:0]  cal_d1;
    logic [6:0]  cal_e0;
    logic [6:0]  cal_e1;

    // CTLE sweep
    logic [3:0]  sweep_ctle;
    logic        sweep_adapt;
    logic        scanning;
    logic [6:0]  scan_level;
    logic        sweep_done;
    logic        sweep_fail;
    logic [7:0]  best_score;
    logic [3:0]  best_code;

    // LMS and checker
    logic [4:0]  lms_vga;
    logic [6:0]  lms_tap;
    logic        lms_update;
    logic        settled;
    logic        adapted;
    logic        gain_high;
    logic        prbs_locked;
    logic        prbs_error;

    // Overrides
    logic        hold_vga;
    logic        hold_ctle;
    logic        hold_tap;
    logic        hold_trims;
    logic [4:0]  override_vga;
    logic [3:0]  override_ctle;
    logic [6:0]  override_tap;
    logic [6:0]  tap_weight;
    logic [6:0]  error_offset;
    logic [6:0]  zero_d0, zero_d1, zero_e0, zero_e1;

    // Signed trim plus a non-negative offset, clipped at the top code
    function automatic logic [6:0] trim_sum(input logic [6:0] code, input logic [6:0] offset);
        logic [8:0] sum;
        sum = {{2{code[6]}}, code} + {2'b00, offset};
        return (!sum[8] && sum[7:6] != 2'b00) ? 7'd63 : sum[6:0];
    endfunction

    // Tap magnitude, -64 clipped to 63
    function automatic logic [5:0] magnitude(input logic [6:0] weight);
        logic [6:0] value;
        value = weight[6] ? 7'd0 - weight : weight;
        return value[6] ? 6'd63 : value[5:0];
    endfunction

    reset_sync reset_sync (
        .clk       (clk_word),
        .rst_n_in  (rst_n),
        .rst_n_out (rst_sync_n)
    );

    gearbox gearbox (
        .clk_word   (clk_word),
        .rst_n      (rst_sync_n),
        .data0      (data0),
        .data1      (data1),
        .err0       (err0),
        .err1       (err1),
        .clk_div4   (clk_div4),
        .data_word  (data_word),
        .err_word   (err_word),
        .word_valid (word_valid)
    );

    assign clk_logic = clk_div4;
    assign word      = data_word;

    // Previous word present for the LMS
    always_ff @(posedge clk_div4 or negedge rst_sync_n) begin
        if (!rst_sync_n) prev_word_valid <= 1'b0;
        else             prev_word_valid <= word_valid;
    end

    regs regs (
        .clk            (clk_div4),
        .rst_n          (rst_sync_n),
        .reg_write      (reg_write),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .prbs31         (prbs31),
        .restart        (restart),
        .target         (target),
        .override       (override_word),
        .trims_override (trims_override),
        .limits         (limits),
        .codes          (codes_value),
        .trims          (trims_value),
        .status         (status_value),
        .errors         (error_count),
        .bits           (bit_count)
    );

    // OVERRIDE fields
    assign hold_vga      = override_word[0];
    assign hold_ctle     = override_word[1];
    assign hold_tap      = override_word[2];
    assign hold_trims    = override_word[3];
    assign override_vga  = override_word[12:8];
    assign override_ctle = override_word[19:16];
    assign override_tap  = override_word[30:24];

    sequencer sequencer (
        .clk            (clk_div4),
        .rst_n          (rst_sync_n),
        .restart        (restart),
        .limits         (limits),
        .skip_cal       (hold_trims),
        .skip_sweep     (hold_ctle),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .sweep_done     (sweep_done),
        .sweep_fail     (sweep_fail),
        .settled        (adapted),
        .word_valid     (word_valid),
        .prbs_locked    (prbs_locked),
        .prbs_error     (prbs_error),
        .cal_start      (cal_start),
        .sweep_start    (sweep_start),
        .lms_load       (lms_load),
        .lms_enable     (lms_enable),
        .mute           (mute),
        .checker_enable (checker_enable),
        .reseed         (reseed),
        .state          (state),
        .ready          (ready),
        .timeout        (timeout),
        .timeout_state  (timeout_state)
    );

    offset_cal offset_cal (
        .clk        (clk_div4),
        .rst_n      (rst_sync_n),
        .start      (cal_start),
        .word_valid (word_valid),
        .data_word  (data_word),
        .err_word   (err_word),
        .busy       (cal_busy),
        .done       (cal_done),
        .fail       (cal_fail),
        .failed     (cal_failed),
        .trim_d0    (cal_d0),
        .trim_d1    (cal_d1),
        .trim_e0    (cal_e0),
        .trim_e1    (cal_e1)
    );

    ctle_sweep ctle_sweep (
        .clk        (clk_div4),
        .rst_n      (rst_sync_n),
        .start      (sweep_start),
        .word_valid (word_valid),
        .data_word  (data_word),
        .err_word   (err_word),
        .lms_update (lms_update),
        .ctle       (sweep_ctle),
        .adapt      (sweep_adapt),
        .scanning   (scanning),
        .level      (scan_level),
        .busy       (sweep_busy),
        .done       (sweep_done),
        .fail       (sweep_fail),
        .best_score (best_score),
        .best_code  (best_code)
    );

    // The sweep enables the loop itself while it adapts at a code
    lms lms (
        .clk            (clk_div4),
        .rst_n          (rst_sync_n),
        .enable         (lms_enable | sweep_adapt),
        .load           (lms_load),
        .vga_init       (hold_vga ? override_vga : VGA_START),
        .tap_init       (hold_tap ? override_tap : TAP_START),
        .hold_vga       (hold_vga),
        .hold_tap       (hold_tap),
        .word_valid     (word_valid),
        .data_word      (data_word),
        .err_word       (err_word),
        .prev_bit_valid (prev_word_valid),
        .vga            (lms_vga),
        .tap            (lms_tap),
        .update         (lms_update),
        .settled        (settled)
    );

    prbs_check prbs_check (
        .clk        (clk_div4),
        .rst_n      (rst_sync_n),
        .enable     (checker_enable),
        .prbs31     (prbs31),
        .reseed     (reseed),
        .word_valid (word_valid),
        .word       (data_word),
        .locked     (prbs_locked),
        .error_seen (prbs_error),
        .errors     (error_count),
        .bits       (bit_count)
    );

    // Gain above the ceiling at any time since the LMS was last loaded
    always_ff @(posedge clk_div4 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            gain_high <= 1'b0;
        else if (lms_load)
            gain_high <= 1'b0;
        else if (lms_vga > GAIN_CEILING)
            gain_high <= 1'b1;
    end

    assign adapted = settled && (hold_vga || (!gain_high && lms_vga <= GAIN_CEILING));

    // Slice codes
    // Mute wins over the gain and tap overrides, because offset calibration
    // needs the front end silent.
    assign tap_weight = hold_tap ? override_tap : lms_tap;
    assign vga_code   = mute ? 5'd0 : (hold_vga ? override_vga : lms_vga);
    assign tap        = mute ? 6'd0 : magnitude(tap_weight);
    assign tap_sign   = mute ? 1'b0 : (tap_weight[6] ? ~TAP_SIGN_SUBTRACT : TAP_SIGN_SUBTRACT);
    assign ctle_code  = hold_ctle ? override_ctle : sweep_ctle;

    // Slicer trims
    // The error slicers calibrate at their own zero, so no level is added while calibration runs.
    // Trims written over the register bus stand in for the calibration codes.
    assign error_offset = cal_busy ? 7'd0 : (scanning ? scan_level : target);
    assign zero_d0      = hold_trims ? trims_override[6:0]   : cal_d0;
    assign zero_d1      = hold_trims ? trims_override[14:8]  : cal_d1;
    assign zero_e0      = hold_trims ? trims_override[22:16] : cal_e0;
    assign zero_e1      = hold_trims ? trims_override[30:24] : cal_e1;
    assign trim_d0      = zero_d0;
    assign trim_d1      = zero_d1;
    assign trim_e0      = trim_sum(zero_e0, error_offset);
    assign trim_e1      = trim_sum(zero_e1, error_offset);

    // Read-only register words
    assign codes_value  = {7'd0, tap_sign, 2'd0, tap, 4'd0, ctle_code, 3'd0, vga_code};
    assign trims_value  = {1'b0, trim_e1, 1'b0, trim_e0, 1'b0, trim_d1, 1'b0, trim_d0};
    assign status_value = {4'd0, cal_failed, best_score, best_code, 1'b0, prbs_locked, settled, cal_fail,
                           timeout_state, timeout, ready, state};

endmodule
