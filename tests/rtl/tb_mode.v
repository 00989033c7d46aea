// -----------------------------------------------------------------------------
// tb_mode.v     calibration mode against the table
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb;

`include "harness.vh"

integer entry;
integer code;
integer value;

initial begin
    reset(2);
    for (entry = 0; entry < 32; entry = entry + 1)
        write_reg(32 + entry, (entry * 5 + 3) % 8);

    // MODE 0 after reset: the table
    for (code = 0; code < 32; code = code + 1) begin
        write_reg(0, code);
        check_value(cap, (code * 5 + 3) % 8, "cap in MODE 0");
    end

    // MODE 1: CAP at every gain code, for every CAP value
    write_reg(1, 1);
    for (value = 0; value < 8; value = value + 1) begin
        write_reg(2, value);
        for (code = 0; code < 32; code = code + 1) begin
            write_reg(0, code);
            check_value(cap, value, "cap in MODE 1");
        end
    end

    // back to the table, CAP kept
    write_reg(2, 6);
    write_reg(0, 9);
    check_value(cap, 6, "cap in MODE 1 at gain 9");
    write_reg(1, 0);
    check_value(cap, (9 * 5 + 3) % 8, "cap in MODE 0 at gain 9");
    expect_reg(2, 6);
    write_reg(1, 1);
    check_value(cap, 6, "cap in MODE 1 again");

    // table writes in MODE 1 reach cap once MODE is 0
    write_reg(32 + 9, 1);
    check_value(cap, 6, "cap in MODE 1 after a table write");
    write_reg(1, 0);
    check_value(cap, 1, "cap from the rewritten entry");

    finish;
end

endmodule
