// -----------------------------------------------------------------------------
// tb_top.sv                slice clocks and receiver logic for cocotb
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module tb_top (
    input  logic        ck0,
    input  logic        rst_n,
    input  logic [3:0]  data0,
    input  logic [3:0]  data1,
    input  logic [3:0]  err0,
    input  logic [3:0]  err1,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        clk_word,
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
    output logic        ready,
    output logic        timeout,
    output logic [2:0]  state
);

    slice_clocks slice_clocks (
        .ck0      (ck0),
        .rst_n    (rst_n),
        .clk_word (clk_word)
    );

    wickfin_logic #(
        .TAP_SIGN_SUBTRACT (1'b1)
    ) receiver_logic (
        .clk_word   (clk_word),
        .rst_n      (rst_n),
        .data0      (data0),
        .data1      (data1),
        .err0       (err0),
        .err1       (err1),
        .clk_logic  (clk_logic),
        .vga_code   (vga_code),
        .ctle_code  (ctle_code),
        .tap        (tap),
        .tap_sign   (tap_sign),
        .trim_d0    (trim_d0),
        .trim_d1    (trim_d1),
        .trim_e0    (trim_e0),
        .trim_e1    (trim_e1),
        .word       (word),
        .word_valid (word_valid),
        .reg_write  (reg_write),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .ready      (ready),
        .timeout    (timeout),
        .state      (state)
    );

endmodule
