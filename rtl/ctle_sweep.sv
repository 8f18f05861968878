// -----------------------------------------------------------------------------
// ctle_sweep.sv            CTLE code search by inner eye over main cursor
// -----------------------------------------------------------------------------
module ctle_sweep
    import wickfin_pkg::*;
#(
    parameter int ADAPT_FIRST = 48,
    parameter int ADAPT_STEPS = 12,
    parameter int DWELL_WORDS = 4,
    parameter int SKIP_WORDS  = 2,
    parameter int TIE         = 8,
    parameter int FLOOR       = 90
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        word_valid,
    input  logic [31:0] data_word,
    input  logic [31:0] err_word,
    input  logic        lms_update,
    output logic [3:0]  ctle,
    output logic        adapt,
    output logic        scanning,
    output logic [6:0]  level,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [7:0]  best_score,
    output logic [3:0]  best_code
);

    localparam int         COUNT_BITS = $clog2(DWELL_WORDS * 32 + 1);
    localparam int         WORD_BITS  = $clog2(SKIP_WORDS + DWELL_WORDS + 1);
    localparam int         LAST_WORD  = SKIP_WORDS + DWELL_WORDS - 1;

    localparam logic [2:0] IDLE       = 3'd0;
    localparam logic [2:0] ADAPT      = 3'd1;
    localparam logic [2:0] SCAN       = 3'd2;
    localparam logic [2:0] DIVIDE     = 3'd3;
    localparam logic [2:0] CHOOSE     = 3'd4;

    logic [2:0]             state;
    logic [3:0]             code;
    logic [7:0]             steps;
    logic                   inner_pass;
    logic [5:0]             mask;
    logic [5:0]             trial;
    logic [WORD_BITS-1:0]   word_count;
    logic [COUNT_BITS-1:0]  ones, hits;
    logic [5:0]             main_level, inner_level;
    logic [5:0]             remainder;
    logic [6:0]             quotient;
    logic [2:0]             divide_step;
    logic [15:0][7:0]       scores;
    logic [7:0]             best;
    logic [3:0]             chosen;
    logic [3:0]             pick;
    logic                   ranking;

    // Threshold trial
    logic [COUNT_BITS-1:0]  ones_total, hits_total;
    logic                   counting, last_word, reached;
    logic [5:0]             trial_next;

    assign ones_total = ones + COUNT_BITS'(popcount32(data_word));
    assign hits_total = hits + COUNT_BITS'(popcount32(data_word & err_word));
    assign counting   = state == SCAN && word_valid && word_count >= WORD_BITS'(SKIP_WORDS);
    assign last_word  = state == SCAN && word_valid && word_count == WORD_BITS'(LAST_WORD);

    // A trial with no ones at all never counts as reached. The inner trial passes with one of its ones below the
    // level, because a single noise sample among the 64 or so ones then sets the inner eye, and that scatter
    // outweighs the ISI that separates the codes near the edge of reach.
    always_comb begin
        if (ones_total == '0)
            reached = 1'b0;
        else if (inner_pass)
            reached = hits_total + COUNT_BITS'(1) >= ones_total;
        else
            reached = {hits_total, 1'b0} >= {1'b0, ones_total};
    end

    assign trial_next = (reached ? trial : trial & ~mask) | (mask >> 1);

    // Score division, floor(256 * inner / main) a bit a cycle
    logic [6:0] shifted;
    logic [5:0] difference;
    logic [7:0] quotient_next, score;
    logic       subtract;

    assign shifted       = {remainder, 1'b0};
    assign subtract      = shifted >= {1'b0, main_level};
    assign difference    = shifted[5:0] - main_level;
    assign quotient_next = {quotient, subtract};

    always_comb begin
        if (main_level == 6'd0)
            score = 8'd0;
        else if (inner_level >= main_level)
            score = 8'd255;
        else
            score = quotient_next;
    end

    // Scores are smoothed over neighbouring codes, (s[c-1] + 2 s[c] + s[c+1]) / 4 with the end codes
    // repeated, because the scan noise on one code is as large as the difference between good codes.
    // The first pass finds the best smoothed score, the second the highest code within TIE of it.
    logic [3:0] below, above;
    logic [7:0] smoothed;
    logic       in_tie;

    // Its two low bits fall to the divide by 4
    /* verilator lint_off UNUSEDSIGNAL */
    logic [9:0] smooth_sum;
    /* verilator lint_on UNUSEDSIGNAL */

    assign below      = (pick == 4'd0)  ? pick : pick - 4'd1;
    assign above      = (pick == 4'd15) ? pick : pick + 4'd1;
    assign smooth_sum = {2'b0, scores[below]} + {1'b0, scores[pick], 1'b0} + {2'b0, scores[above]};
    assign smoothed   = smooth_sum[9:2];
    assign in_tie     = {2'b0, smoothed} + 10'(TIE) >= {2'b0, best};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            code        <= 4'd0;
            steps       <= 8'd0;
            inner_pass  <= 1'b0;
            mask        <= 6'd0;
            trial       <= 6'd0;
            word_count  <= '0;
            ones        <= '0;
            hits        <= '0;
            main_level  <= 6'd0;
            inner_level <= 6'd0;
            remainder   <= 6'd0;
            quotient    <= 7'd0;
            divide_step <= 3'd0;
            scores      <= '0;
            best        <= 8'd0;
            chosen      <= 4'd0;
            pick        <= 4'd0;
            ranking     <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            best_score  <= 8'd0;
            best_code   <= 4'd0;
        end else if (start) begin
            state       <= ADAPT;
            code        <= 4'd0;
            steps       <= 8'd0;
            scores      <= '0;
            best        <= 8'd0;
            chosen      <= 4'd0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            case (state)
                ADAPT: begin
                    if (lms_update) begin
                        steps <= steps + 8'd1;
                        if (steps + 8'd1 >= ((code == 4'd0) ? 8'(ADAPT_FIRST) : 8'(ADAPT_STEPS))) begin
                            state      <= SCAN;
                            inner_pass <= 1'b0;
                            mask       <= 6'h20;
                            trial      <= 6'h20;
                            word_count <= '0;
                            ones       <= '0;
                            hits       <= '0;
                        end
                    end
                end

                SCAN: begin
                    if (last_word) begin
                        word_count <= '0;
                        ones       <= '0;
                        hits       <= '0;
                        mask       <= mask >> 1;
                        trial      <= trial_next;
                        if (mask == 6'd1) begin
                            mask  <= 6'h20;
                            trial <= 6'h20;
                            if (inner_pass) begin
                                inner_level <= trial_next;
                                remainder   <= trial_next;
                                quotient    <= 7'd0;
                                divide_step <= 3'd0;
                                state       <= DIVIDE;
                            end else begin
                                main_level  <= trial_next;
                                inner_pass  <= 1'b1;
                            end
                        end
                    end else if (word_valid) begin
                        word_count <= word_count + 1'b1;
                        if (counting) begin
                            ones <= ones_total;
                            hits <= hits_total;
                        end
                    end
                end

                DIVIDE: begin
                    remainder   <= subtract ? difference : shifted[5:0];
                    quotient    <= quotient_next[6:0];
                    divide_step <= divide_step + 3'd1;
                    if (divide_step == 3'd7) begin
                        scores[code] <= score;
                        if (code == 4'd15) begin
                            state   <= CHOOSE;
                            pick    <= 4'd0;
                            ranking <= 1'b0;
                        end else begin
                            state <= ADAPT;
                            code  <= code + 4'd1;
                            steps <= 8'd0;
                        end
                    end
                end

                CHOOSE: begin
                    pick <= pick + 4'd1;
                    if (!ranking) begin
                        if (smoothed > best)
                            best <= smoothed;
                        if (pick == 4'd15)
                            ranking <= 1'b1;
                    end else begin
                        if (in_tie)
                            chosen <= pick;
                        if (pick == 4'd15) begin
                            state      <= IDLE;
                            code       <= in_tie ? pick : chosen;
                            best_code  <= in_tie ? pick : chosen;
                            best_score <= best;
                            fail       <= best < 8'(FLOOR);
                            done       <= 1'b1;
                        end
                    end
                end

                default: begin
                end
            endcase
        end
    end

    assign busy     = state != IDLE;
    assign adapt    = state == ADAPT;
    assign scanning = state == SCAN;
    assign level    = scanning ? {1'b0, trial} : 7'd0;
    assign ctle     = code;

endmodule
