// -----------------------------------------------------------------------------
// harness.vh     clock, DUT and register-port tasks of the testbenches
// -----------------------------------------------------------------------------

localparam PERIOD      = 100;
localparam WATCHDOG    = 5000;

reg        clk         = 1'b0;
reg        rst_n       = 1'b0;
reg        write       = 1'b0;
reg  [5:0] addr        = 6'd0;
reg  [4:0] wdata       = 5'd0;
reg        restore_req = 1'b0;

wire [4:0] rdata;
wire [4:0] gain;
wire [2:0] cap;
wire       restore;

integer    errors      = 0;
integer    cycles      = 0;

vga_control dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .write       (write),
    .addr        (addr),
    .wdata       (wdata),
    .rdata       (rdata),
    .restore_req (restore_req),
    .gain        (gain),
    .cap         (cap),
    .restore     (restore)
);

always #(PERIOD / 2) clk = !clk;

// A hung testbench stops after a fixed number of cycles, not a wall time.
always @(posedge clk) begin
    cycles = cycles + 1;
    if (cycles > WATCHDOG)
        $fatal(1, "FAIL watchdog: %0d cycles", WATCHDOG);
end

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

task check_value(input [31:0] seen, input [31:0] wanted, input [8*64:1] what);
    begin
        if (seen !== wanted) begin
            errors = errors + 1;
            $display("FAIL %0t ns: %0s is %0d, %0d wanted", $time, what, seen, wanted);
        end
    end
endtask

task finish;
    begin
        if (errors == 0) begin
            $display("PASS");
            $finish;
        end else begin
            $fatal(1, "FAIL %0d checks", errors);
        end
    end
endtask

// -----------------------------------------------------------------------------
// Register port
// -----------------------------------------------------------------------------

// Inputs change on the falling edge, half a period away from the rising one.
task reset(input integer length);
    begin
        @(negedge clk);
        rst_n = 1'b0;
        write = 1'b0;
        restore_req = 1'b0;
        repeat (length) @(negedge clk);
        rst_n = 1'b1;
    end
endtask

task write_reg(input [5:0] address, input [4:0] data);
    begin
        @(negedge clk);
        write = 1'b1;
        addr  = address;
        wdata = data;
        @(negedge clk);
        write = 1'b0;
    end
endtask

task read_reg(input [5:0] address, output [4:0] data);
    begin
        addr = address;
        #1;
        data = rdata;
    end
endtask

task expect_reg(input [5:0] address, input [4:0] wanted);
    reg [4:0] data;
    begin
        read_reg(address, data);
        if (data !== wanted) begin
            errors = errors + 1;
            $display("FAIL %0t ns: register %0d reads %0d, %0d wanted",
                     $time, address, data, wanted);
        end
    end
endtask

task idle(input integer length);
    begin
        repeat (length) @(negedge clk);
    end
endtask
