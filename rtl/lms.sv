// -----------------------------------------------------------------------------
// lms.sv                   sign-sign LMS on front-end gain and DFE tap
// -----------------------------------------------------------------------------
module lms
    import wickfin_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [4:0]  vga_init,
    input  logic [6:0]  tap_init,
    input  logic        hold_vga,
    input  logic        hold_tap,
    input  logic        word_valid,
    input  logic [31:0] data_word,
    input  logic [31:0] err_word,
    input  logic        prev_bit_valid,
    output logic [4:0]  vga,
    output logic [6:0]  tap,
    output logic        update,
    output logic        settled
);

    localparam logic [6:0]        WINDOW_SAMPLES = 7'd64;
    localparam logic [4:0]        VGA_LOW        = 5'd1;
    localparam logic [4:0]        VGA_HIGH       = 5'd31;
    localparam logic [4:0]        VGA_RESET      = 5'd16;
    localparam logic signed [6:0] TAP_LOW        = -7'sd63;
    localparam logic signed [6:0] TAP_HIGH       = 7'sd63;
    localparam logic [4:0]        VGA_SPAN       = 5'd2;
    localparam logic [6:0]        TAP_SPAN       = 7'd2;

    // A quiet window may span two steps (three codes). With two words of latency between a step and its effect, a
    // loop at rest still swings one code either side of its mean.

    // Signed tap weight
    logic signed [6:0] w;

    assign tap = w;

    // Samples and votes of one word
    logic        prev_bit;
    logic [31:0] previous, used, gain_agree, tap_agree;
    logic [5:0]  used_count;
    logic signed [7:0] gain_votes, tap_votes;

    // Bit 0 is dropped from both votes after a gap, so that every sample has its d[k-1].
    assign previous   = {data_word[30:0], prev_bit};
    assign used       = data_word & {31'h7fffffff, prev_bit_valid};
    assign gain_agree = used & err_word;
    assign tap_agree  = used & ~(err_word ^ previous);
    assign used_count = popcount32(used);
    assign gain_votes = $signed({1'b0, popcount32(gain_agree), 1'b0}) - $signed({2'b0, used_count});
    assign tap_votes  = $signed({1'b0, popcount32(tap_agree), 1'b0}) - $signed({2'b0, used_count});

    // Accumulate and dump
    logic [6:0]        samples;
    logic signed [7:0] gain_sum, tap_sum;
    logic [6:0]        samples_next;
    logic signed [7:0] gain_next, tap_next;
    logic              decide;

    assign samples_next = samples + {1'b0, used_count};
    assign gain_next    = gain_sum + gain_votes;
    assign tap_next     = tap_sum + tap_votes;
    assign decide       = enable && word_valid && !load && samples_next >= WINDOW_SAMPLES;

    // Next codes, clamped
    logic [4:0]        vga_step;
    logic signed [6:0] tap_step;

    always_comb begin
        vga_step = vga;
        if (!hold_vga && gain_next > 0 && vga != VGA_LOW)
            vga_step = vga - 5'd1;
        else if (!hold_vga && gain_next < 0 && vga != VGA_HIGH)
            vga_step = vga + 5'd1;

        tap_step = w;
        if (!hold_tap && tap_next > 0 && w != TAP_HIGH)
            tap_step = w + 7'sd1;
        else if (!hold_tap && tap_next < 0 && w != TAP_LOW)
            tap_step = w - 7'sd1;
    end

    // Span of the codes over a window of 8 decisions
    logic [2:0]        decisions;
    logic [4:0]        vga_min, vga_max, vga_min_next, vga_max_next;
    logic signed [6:0] tap_min, tap_max, tap_min_next, tap_max_next;
    logic [1:0]        vga_quiet, tap_quiet;
    logic [6:0]        tap_spread;

    assign vga_min_next = (vga_step < vga_min) ? vga_step : vga_min;
    assign vga_max_next = (vga_step > vga_max) ? vga_step : vga_max;
    assign tap_min_next = (tap_step < tap_min) ? tap_step : tap_min;
    assign tap_max_next = (tap_step > tap_max) ? tap_step : tap_max;
    assign tap_spread   = 7'(tap_max_next - tap_min_next);

    // Clamped load values
    logic [4:0]        vga_load;
    logic signed [6:0] tap_load;

    assign vga_load = (vga_init == 5'd0) ? VGA_LOW : vga_init;
    assign tap_load = ($signed(tap_init) < TAP_LOW) ? TAP_LOW : $signed(tap_init);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vga       <= VGA_RESET;
            w         <= 7'sd0;
            prev_bit  <= 1'b0;
            samples   <= 7'd0;
            gain_sum  <= 8'sd0;
            tap_sum   <= 8'sd0;
            update    <= 1'b0;
            decisions <= 3'd0;
            vga_min   <= VGA_RESET;
            vga_max   <= VGA_RESET;
            tap_min   <= 7'sd0;
            tap_max   <= 7'sd0;
            vga_quiet <= 2'b00;
            tap_quiet <= 2'b00;
        end else begin
            update <= decide;

            if (word_valid)
                prev_bit <= data_word[31];

            if (load || !enable || decide) begin
                samples  <= 7'd0;
                gain_sum <= 8'sd0;
                tap_sum  <= 8'sd0;
            end else if (word_valid) begin
                samples  <= samples_next;
                gain_sum <= gain_next;
                tap_sum  <= tap_next;
            end

            if (load) begin
                vga       <= vga_load;
                w         <= tap_load;
                decisions <= 3'd0;
                vga_min   <= vga_load;
                vga_max   <= vga_load;
                tap_min   <= tap_load;
                tap_max   <= tap_load;
                vga_quiet <= 2'b00;
                tap_quiet <= 2'b00;
            end else if (decide) begin
                vga       <= vga_step;
                w         <= tap_step;
                decisions <= decisions + 3'd1;
                if (decisions == 3'd7) begin
                    vga_quiet <= {vga_quiet[0], vga_max_next - vga_min_next <= VGA_SPAN};
                    tap_quiet <= {tap_quiet[0], tap_spread <= TAP_SPAN};
                    vga_min   <= vga_step;
                    vga_max   <= vga_step;
                    tap_min   <= tap_step;
                    tap_max   <= tap_step;
                end else begin
                    vga_min   <= vga_min_next;
                    vga_max   <= vga_max_next;
                    tap_min   <= tap_min_next;
                    tap_max   <= tap_max_next;
                end
            end
        end
    end

    // Settled: two quiet windows and away from the ends, or held
    logic vga_settled, tap_settled;

    assign vga_settled = hold_vga || (vga_quiet == 2'b11 && vga != VGA_LOW && vga != VGA_HIGH);
    assign tap_settled = hold_tap || (tap_quiet == 2'b11 && w != TAP_LOW && w != TAP_HIGH);
    assign settled     = vga_settled && tap_settled;

endmodule
