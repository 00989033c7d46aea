// -----------------------------------------------------------------------------
// tb_registers.v     reset values, register map and asynchronous reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb;

`include "harness.vh"

integer address;
integer entry;

task expect_reset_values;
    begin
        check_value(gain, 0, "gain output");
        check_value(cap, 7, "cap output");
        check_value(restore, 0, "restore output");
        for (address = 0; address < 64; address = address + 1) begin
            if (address == 2 || address >= 32)
                expect_reg(address, 7);
            else
                expect_reg(address, 0);
        end
    end
endtask

initial begin
    // values during and after reset
    #(PERIOD / 4);
    expect_reset_values;
    reset(2);
    expect_reset_values;
    idle(3);
    expect_reset_values;

    // every register away from its reset value
    write_reg(0, 21);
    write_reg(1, 1);
    write_reg(2, 2);
    for (entry = 0; entry < 32; entry = entry + 1)
        write_reg(32 + entry, 3);
    expect_reg(0, 21);
    expect_reg(1, 1);
    expect_reg(2, 2);
    expect_reg(45, 3);
    check_value(cap, 2, "cap in MODE 1");

    // unused addresses take no write and read 0
    for (address = 3; address < 32; address = address + 1)
        write_reg(address, 31);
    for (address = 3; address < 32; address = address + 1)
        expect_reg(address, 0);
    expect_reg(0, 21);
    expect_reg(1, 1);
    expect_reg(2, 2);
    for (address = 32; address < 64; address = address + 1)
        expect_reg(address, 3);

    // only the register's own width is taken
    write_reg(1, 30);
    expect_reg(1, 0);
    write_reg(2, 29);
    expect_reg(2, 5);
    write_reg(33, 26);
    expect_reg(33, 2);

    // reset in the middle of a gate, away from any clock edge
    @(negedge clk);
    restore_req = 1'b1;
    idle(5);
    restore_req = 1'b0;
    check_value(restore, 1, "restore before the reset");
    write_reg(0, 9);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    expect_reset_values;
    #(PERIOD);
    rst_n = 1'b1;
    expect_reset_values;

    // neither the sequence nor the held write outlives the reset
    repeat (30) begin
        @(posedge clk);
        #1;
        check_value(restore, 0, "restore after the reset");
        check_value(gain, 0, "gain after the reset");
    end

    finish;
end

endmodule
