// -----------------------------------------------------------------------------
// offset_cal.sv            slicer offset trim search, four slicers at once
// -----------------------------------------------------------------------------
module offset_cal
    import wickfin_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        word_valid,
    input  logic [31:0] data_word,
    input  logic [31:0] err_word,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  failed,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_e1
);

    localparam int          SKIP_WORDS  = 2;
    localparam int          COUNT_WORDS = 16;
    localparam int          LAST_WORD   = SKIP_WORDS + COUNT_WORDS - 1;
    localparam logic [8:0]  HALF        = 9'd128;
    localparam logic [6:0]  MIDDLE      = 7'h40;
    localparam logic [6:0]  TOP         = 7'h7f;

    localparam logic [1:0]  IDLE        = 2'd0;
    localparam logic [1:0]  SEARCH      = 2'd1;
    localparam logic [1:0]  CHECK_LOW   = 2'd2;
    localparam logic [1:0]  CHECK_HIGH  = 2'd3;

    function automatic logic [8:0] distance(input logic [8:0] ones);
        return (ones >= HALF) ? ones - HALF : HALF - ones;
    endfunction

    // Codes are kept offset binary (0 = -64, 64 = 0, 127 = 63)
    logic [1:0]       phase;
    logic [4:0]       word_count;
    logic [6:0]       mask;
    logic [3:0][6:0]  code;
    logic [3:0][6:0]  low_code;
    logic [3:0][8:0]  ones;
    logic [3:0][8:0]  low_ones;

    // Samples of each slicer in a word
    logic [3:0][15:0] samples;
    logic [3:0][8:0]  total;

    for (genvar i = 0; i < 16; i++) begin : g_split
        assign samples[0][i] = data_word[2 * i];
        assign samples[1][i] = data_word[2 * i + 1];
        assign samples[2][i] = err_word[2 * i];
        assign samples[3][i] = err_word[2 * i + 1];
    end

    // Nearer of the final code and the one above, ties to the lower
    // A slicer fails at 63, or at -64 when it still reads more zeros than ones there.
    logic [3:0][6:0]  kept;
    logic [3:0]       missed;

    for (genvar s = 0; s < 4; s++) begin : g_slicer
        assign total[s]  = ones[s] + {4'd0, popcount16(samples[s])};
        assign kept[s]   = (distance(total[s]) < distance(low_ones[s])) ? code[s] : low_code[s];
        assign missed[s] = kept[s] == TOP || (kept[s] == 7'd0 && low_ones[s] < HALF);
    end

    // Trial window
    logic counting, last_word;

    assign counting  = word_valid && phase != IDLE && word_count >= 5'(SKIP_WORDS);
    assign last_word = word_valid && phase != IDLE && word_count == 5'(LAST_WORD);

    // Search and final comparison
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            word_count <= 5'd0;
            mask       <= 7'd0;
            code       <= {4{MIDDLE}};
            low_code   <= {4{MIDDLE}};
            ones       <= '0;
            low_ones   <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
            failed     <= 4'd0;
        end else if (start) begin
            phase      <= SEARCH;
            word_count <= 5'd0;
            mask       <= MIDDLE;
            code       <= {4{MIDDLE}};
            low_code   <= {4{MIDDLE}};
            ones       <= '0;
            low_ones   <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
            failed     <= 4'd0;
        end else if (last_word) begin
            word_count <= 5'd0;
            ones       <= '0;
            case (phase)
                SEARCH: begin
                    for (int s = 0; s < 4; s++)
                        code[s] <= ((total[s] > HALF) ? code[s] : code[s] & ~mask) | (mask >> 1);
                    mask <= mask >> 1;
                    if (mask == 7'd1)
                        phase <= CHECK_LOW;
                end
                CHECK_LOW: begin
                    for (int s = 0; s < 4; s++) begin
                        low_code[s] <= code[s];
                        low_ones[s] <= total[s];
                        if (code[s] != TOP)
                            code[s] <= code[s] + 7'd1;
                    end
                    phase <= CHECK_HIGH;
                end
                default: begin
                    code   <= kept;
                    failed <= missed;
                    fail   <= |missed;
                    done   <= 1'b1;
                    phase  <= IDLE;
                end
            endcase
        end else if (word_valid && phase != IDLE) begin
            word_count <= word_count + 5'd1;
            if (counting)
                ones <= total;
        end
    end

    assign busy    = phase != IDLE;
    assign trim_d0 = code[0] ^ MIDDLE;
    assign trim_d1 = code[1] ^ MIDDLE;
    assign trim_e0 = code[2] ^ MIDDLE;
    assign trim_e1 = code[3] ^ MIDDLE;

endmodule
