// -----------------------------------------------------------------------------
// tb_table.v     table writes, read-back and the table path to cap
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb;

`include "harness.vh"

// Three bits allow eight different codes only, so four patterns are written
// in turn. Together they give every pair of entries different codes in at
// least one pattern and every bit both values.
function [2:0] pattern(input integer number, input integer entry);
    begin
        case (number)
            0: pattern = entry[2:0];
            1: pattern = entry[4:2];
            2: pattern = ~entry[2:0];
            default: pattern = ~entry[4:2];
        endcase
    end
endfunction

integer number;
integer entry;
integer code;

initial begin
    reset(2);
    write_reg(0, 17);
    write_reg(2, 4);

    for (number = 0; number < 4; number = number + 1) begin
        for (entry = 0; entry < 32; entry = entry + 1)
            write_reg(32 + entry, pattern(number, entry));

        // read-back
        for (entry = 0; entry < 32; entry = entry + 1)
            expect_reg(32 + entry, pattern(number, entry));
        expect_reg(0, 17);
        expect_reg(1, 0);
        expect_reg(2, 4);

        // cap follows gain through the table
        for (code = 0; code < 32; code = code + 1) begin
            write_reg(0, code);
            check_value(gain, code, "gain output");
            check_value(cap, pattern(number, code), "cap from the table");
        end
        write_reg(0, 17);
    end

    // one entry rewritten alone
    write_reg(32 + 22, 5);
    for (entry = 0; entry < 32; entry = entry + 1)
        expect_reg(32 + entry, entry == 22 ? 5 : pattern(3, entry));

    finish;
end

endmodule
