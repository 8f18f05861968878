// -----------------------------------------------------------------------------
// wickfin_pkg.sv           bit counts shared by the logic
// -----------------------------------------------------------------------------
package wickfin_pkg;

    function automatic logic [5:0] popcount32(input logic [31:0] bits);
        logic [5:0] count;
        count = 6'd0;
        for (int i = 0; i < 32; i++)
            count = count + {5'd0, bits[i]};
        return count;
    endfunction

    function automatic logic [4:0] popcount16(input logic [15:0] bits);
        logic [4:0] count;
        count = 5'd0;
        for (int i = 0; i < 16; i++)
            count = count + {4'd0, bits[i]};
        return count;
    endfunction

endpackage
