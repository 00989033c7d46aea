// -----------------------------------------------------------------------------
// tb_sequencer.v     restore sequencer and held gain writes, cycle by cycle
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb;

`include "harness.vh"

localparam BLANK = 2;
localparam GATE  = 20;
localparam END   = BLANK + GATE;

integer cycle;
integer high;
integer code;

// Edge 0 is the rising edge that samples the request, and cycle k is the
// period after edge k. Outputs are read 1 ns after each edge.

// input for the next edge, set on the falling edge before it
task next(input drive_write, input [5:0] address, input [4:0] data, input request);
    begin
        @(negedge clk);
        write       = drive_write;
        addr        = address;
        wdata       = data;
        restore_req = request;
    end
endtask

function restore_wanted(input integer number);
    begin
        restore_wanted = number >= BLANK && number < END;
    end
endfunction

initial begin
    reset(2);
    for (code = 0; code < 32; code = code + 1)
        write_reg(32 + code, code % 8);
    write_reg(0, 5);
    idle(2);

    // -------------------------------------------------------------------------
    // Gate timing, a request held high, a second edge in the sequence
    // -------------------------------------------------------------------------

    next(0, 0, 0, 1);
    high = 0;
    for (cycle = 0; cycle < END + 10; cycle = cycle + 1) begin
        @(posedge clk);
        #1;
        check_value(restore, restore_wanted(cycle), "restore after edge");
        if (restore)
            high = high + 1;
        // request low at edges 6 to 8 and high again from edge 9 to the end
        next(0, 0, 0, !(cycle + 1 >= 6 && cycle + 1 <= 8));
        #(PERIOD / 4);
        check_value(restore, restore_wanted(cycle), "restore between edges");
    end
    check_value(high, GATE, "gate cycles");
    restore_req = 1'b0;

    // -------------------------------------------------------------------------
    // Gain write during the gate, applied with the first cycle after it
    // -------------------------------------------------------------------------

    write_reg(0, 5);
    next(0, 0, 0, 1);
    for (cycle = 0; cycle < END + 3; cycle = cycle + 1) begin
        @(posedge clk);
        #1;
        check_value(gain, cycle < END ? 5 : 9, "gain, write at edge 10");
        check_value(cap, cycle < END ? 5 : 1, "cap, write at edge 10");
        if (cycle >= 10 && cycle < END) begin
            addr = 0;
            #1;
            check_value(rdata, 5, "GAIN read while a write is held");
        end
        next(cycle + 1 == 10, 0, 9, 0);
    end

    // -------------------------------------------------------------------------
    // Writes in the blanking time and the gate: the last wins
    // -------------------------------------------------------------------------

    idle(3);
    write_reg(0, 2);
    next(0, 0, 0, 1);
    for (cycle = 0; cycle < END + 3; cycle = cycle + 1) begin
        @(posedge clk);
        #1;
        check_value(gain, cycle < END ? 2 : 12, "gain, writes at edges 1, 5, 15");
        check_value(restore, restore_wanted(cycle), "restore with held writes");
        if (cycle + 1 == 1)
            next(1, 0, 3, 0);
        else if (cycle + 1 == 5)
            next(1, 0, 7, 0);
        else if (cycle + 1 == 15)
            next(1, 0, 12, 0);
        else
            next(0, 0, 0, 0);
    end

    // -------------------------------------------------------------------------
    // A write on the releasing edge wins over the held one
    // -------------------------------------------------------------------------

    idle(3);
    write_reg(0, 2);
    next(0, 0, 0, 1);
    for (cycle = 0; cycle < END + 3; cycle = cycle + 1) begin
        @(posedge clk);
        #1;
        check_value(gain, cycle < END ? 2 : 30, "gain, writes at edges 8 and 22");
        if (cycle + 1 == 8)
            next(1, 0, 11, 0);
        else if (cycle + 1 == END)
            next(1, 0, 30, 0);
        else
            next(0, 0, 0, 0);
    end

    // -------------------------------------------------------------------------
    // Write on the request edge, other registers during the gate
    // -------------------------------------------------------------------------

    idle(3);
    write_reg(0, 2);
    next(1, 0, 6, 1);
    @(posedge clk);
    #1;
    check_value(gain, 6, "gain written on the request edge");
    next(0, 0, 0, 0);
    idle(4);
    check_value(restore, 1, "restore in the gate");
    write_reg(2, 3);
    write_reg(1, 1);
    check_value(cap, 3, "cap from CAP written in the gate");
    write_reg(1, 0);
    write_reg(32 + 6, 4);
    check_value(cap, 4, "cap from the table written in the gate");
    check_value(restore, 1, "restore still in the gate");

    // -------------------------------------------------------------------------
    // A new edge on the releasing edge is ignored, one edge later it counts
    // -------------------------------------------------------------------------

    idle(30);
    next(0, 0, 0, 1);
    for (cycle = 0; cycle < END + 30; cycle = cycle + 1) begin
        @(posedge clk);
        #1;
        check_value(restore, restore_wanted(cycle), "restore, second edge at 22");
        next(0, 0, 0, cycle + 1 >= END);
    end
    restore_req = 1'b0;

    idle(3);
    next(0, 0, 0, 1);
    for (cycle = 0; cycle < 2 * END + 4; cycle = cycle + 1) begin
        @(posedge clk);
        #1;
        check_value(restore, restore_wanted(cycle) || restore_wanted(cycle - END - 1),
                    "restore, second edge at 23");
        next(0, 0, 0, cycle + 1 >= END + 1);
    end
    restore_req = 1'b0;

    // -------------------------------------------------------------------------
    // A request high at the release of reset is no edge
    // -------------------------------------------------------------------------

    @(negedge clk);
    rst_n = 1'b0;
    restore_req = 1'b1;
    idle(2);
    rst_n = 1'b1;
    idle(30);
    check_value(restore, 0, "restore after reset with the request high");
    restore_req = 1'b0;
    idle(1);
    restore_req = 1'b1;
    idle(3);
    check_value(restore, 1, "restore after a new edge");

    finish;
end

endmodule
