// -----------------------------------------------------------------------------
// regs.sv                  control and status register bank
// -----------------------------------------------------------------------------
module regs #(
    parameter logic [6:0] TARGET_RESET = 7'd36
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        prbs31,
    output logic        restart,
    output logic [6:0]  target,
    // The pinned port name is a C++ keyword, which Verilator renames itself
    /* verilator lint_off SYMRSVDWORD */
    output logic [31:0] override,
    /* verilator lint_on SYMRSVDWORD */
    output logic [31:0] trims_override,
    output logic [31:0] limits,
    input  logic [31:0] codes,
    input  logic [31:0] trims,
    input  logic [31:0] status,
    input  logic [31:0] errors,
    input  logic [31:0] bits
);

    // Addresses
    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_OVERRIDE = 3'd1;
    localparam logic [2:0] ADDR_CODES    = 3'd2;
    localparam logic [2:0] ADDR_TRIMS    = 3'd3;
    localparam logic [2:0] ADDR_STATUS   = 3'd4;
    localparam logic [2:0] ADDR_ERRORS   = 3'd5;
    localparam logic [2:0] ADDR_BITS     = 3'd6;
    localparam logic [2:0] ADDR_LIMITS   = 3'd7;

    // Field masks and reset values
    localparam logic [31:0] OVERRIDE_MASK = 32'h7F0F_1F0F;
    localparam logic [31:0] TRIMS_MASK    = 32'h7F7F_7F7F;
    localparam logic [31:0] LIMITS_RESET  = {8'd40, 8'd32, 8'd60, 8'd16};

    logic [31:0] read_value;

    // Read multiplexer
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:     read_value = {17'd0, target, 7'd0, prbs31};
            ADDR_OVERRIDE: read_value = override;
            ADDR_CODES:    read_value = codes;
            ADDR_TRIMS:    read_value = trims;
            ADDR_STATUS:   read_value = status;
            ADDR_ERRORS:   read_value = errors;
            ADDR_BITS:     read_value = bits;
            ADDR_LIMITS:   read_value = limits;
        endcase
    end

    // Register writes and read data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata      <= 32'd0;
            prbs31         <= 1'b0;
            restart        <= 1'b0;
            target         <= TARGET_RESET;
            override       <= 32'd0;
            trims_override <= 32'd0;
            limits         <= LIMITS_RESET;
        end else begin
            reg_rdata <= read_value;
            restart   <= reg_write && reg_addr == ADDR_CTRL && reg_wdata[1];
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        prbs31 <= reg_wdata[0];
                        target <= reg_wdata[14:8];
                    end
                    ADDR_OVERRIDE: override       <= reg_wdata & OVERRIDE_MASK;
                    ADDR_TRIMS:    trims_override <= reg_wdata & TRIMS_MASK;
                    ADDR_LIMITS:   limits         <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

endmodule
