// -----------------------------------------------------------------------------
// prbs_check.sv            self-seeding PRBS7 and PRBS31 checker
// -----------------------------------------------------------------------------
module prbs_check
    import wickfin_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs31,
    input  logic        reseed,
    input  logic        word_valid,
    input  logic [31:0] word,
    output logic        locked,
    output logic        error_seen,
    output logic [31:0] errors,
    output logic [31:0] bits
);

    localparam logic [1:0] LOCK_WORDS = 2'd2;

    logic [30:0] history;
    logic        seeded;
    logic [1:0]  clean_words;
    logic        long_mode;
    logic [31:0] expected;
    logic [31:0] mismatch;
    logic [5:0]  wrong_bits;
    logic        seed_zero;

    // Next 32 bits from the last 31, bit 0 earliest
    function automatic logic [31:0] next_word(input logic [30:0] last, input logic long_poly);
        logic [62:0] stream;
        stream[30:0] = last;
        for (int n = 31; n < 63; n++)
            stream[n] = long_poly ? stream[n - 31] ^ stream[n - 28] : stream[n - 7] ^ stream[n - 6];
        return stream[62:31];
    endfunction

    function automatic logic [31:0] add_saturating(input logic [31:0] total, input logic [5:0] step);
        logic [32:0] sum;
        sum = {1'b0, total} + {27'd0, step};
        return sum[32] ? 32'hFFFF_FFFF : sum[31:0];
    endfunction

    // Comparison
    assign expected   = next_word(history, long_mode);
    assign mismatch   = word ^ expected;
    assign wrong_bits = popcount32(mismatch);
    assign seed_zero  = prbs31 ? (word[31:1] == 31'd0) : (word[31:25] == 7'd0);

    // Seed, lock and count
    // A change of polynomial is taken as a reseed, so a locked checker never
    // runs on with the other LFSR.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= 31'd0;
            seeded      <= 1'b0;
            clean_words <= 2'd0;
            long_mode   <= 1'b0;
            locked      <= 1'b0;
            error_seen  <= 1'b0;
            errors      <= 32'd0;
            bits        <= 32'd0;
        end else begin
            long_mode  <= prbs31;
            error_seen <= 1'b0;
            if (!enable) begin
                seeded      <= 1'b0;
                clean_words <= 2'd0;
                locked      <= 1'b0;
                errors      <= 32'd0;
                bits        <= 32'd0;
            end else if (reseed || prbs31 != long_mode) begin
                seeded      <= 1'b0;
                clean_words <= 2'd0;
                locked      <= 1'b0;
            end else if (word_valid) begin
                if (locked) begin
                    history    <= expected[31:1];
                    errors     <= add_saturating(errors, wrong_bits);
                    bits       <= add_saturating(bits, 6'd32);
                    error_seen <= |mismatch;
                end else if (seeded && mismatch == 32'd0) begin
                    history <= word[31:1];
                    if (clean_words + 2'd1 == LOCK_WORDS) begin
                        clean_words <= 2'd0;
                        locked      <= 1'b1;
                        errors      <= 32'd0;
                        bits        <= 32'd0;
                    end else begin
                        clean_words <= clean_words + 2'd1;
                    end
                end else begin
                    history     <= word[31:1];
                    seeded      <= !seed_zero;
                    clean_words <= 2'd0;
                end
            end
        end
    end

endmodule
