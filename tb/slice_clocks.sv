// -----------------------------------------------------------------------------
// slice_clocks.sv          behavioural clk_div of the slice
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module slice_clocks (
    input  logic ck0,
    input  logic rst_n,
    output logic clk_word
);

    logic [1:0] count;

    // Divide by 4, held with clk_word low in reset
    always @(posedge ck0 or negedge rst_n) begin
        if (!rst_n) count <= 2'd0;
        else        count <= count + 2'd1;
    end

    assign clk_word = count[1];

endmodule
