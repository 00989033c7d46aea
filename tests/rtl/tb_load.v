// -----------------------------------------------------------------------------
// tb_load.v     table file loaded through the register port
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb;

`include "harness.vh"
`include "table_loader.vh"

reg     [8*512:1] path;
reg     [31:0]    readmem [0:31];
integer           entry;

initial begin
    if (!$value$plusargs("table=%s", path))
        $fatal(1, "FAIL no +table=FILE given");

    reset(2);
    load_table(path);

    // the same file through $readmemh, which warns about a word too many or too few
    for (entry = 0; entry < 32; entry = entry + 1)
        readmem[entry] = 32'bx;
    $readmemh(path, readmem, 0, 31);

    for (entry = 0; entry < 32; entry = entry + 1) begin
        expect_reg(32 + entry, readmem[entry]);
        write_reg(0, entry);
        $display("ENTRY %0d %0d", entry, cap);
    end

    finish;
end

endmodule
