// -----------------------------------------------------------------------------
// vga_control.v     registers, compensation table and restore sequencer
// -----------------------------------------------------------------------------

module vga_control (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       write,
    input  wire [5:0] addr,
    input  wire [4:0] wdata,
    output reg  [4:0] rdata,
    input  wire       restore_req,
    output wire [4:0] gain,
    output wire [2:0] cap,
    output wire       restore
);

    // -------------------------------------------------------------------------
    // Register map
    // -------------------------------------------------------------------------

    localparam [5:0] ADDR_GAIN    = 6'd0;
    localparam [5:0] ADDR_MODE    = 6'd1;
    localparam [5:0] ADDR_CAP     = 6'd2;

    localparam [4:0] GAIN_RESET   = 5'd0;
    localparam [2:0] CAP_RESET    = 3'd7;
    localparam [2:0] LUT_RESET    = 3'd7;

    localparam [4:0] BLANK_CYCLES = 5'd2;
    localparam [4:0] GATE_CYCLES  = 5'd20;

    reg  [4:0]  gain_code;
    reg         mode;
    reg  [2:0]  cap_code;
    reg  [95:0] table_codes;

    reg  [4:0]  held_gain;
    reg         held_valid;

    reg         request_last;
    reg         busy;
    reg         gate;
    reg  [4:0]  count;

    wire write_gain  = write && addr == ADDR_GAIN;
    wire write_mode  = write && addr == ADDR_MODE;
    wire write_cap   = write && addr == ADDR_CAP;
    wire write_table = write && addr[5];

    wire request_edge = restore_req && !request_last;
    wire gate_ending  = busy && gate && count == 5'd0;

    // -------------------------------------------------------------------------
    // Outputs and read port
    // -------------------------------------------------------------------------

    assign gain    = gain_code;
    assign cap     = mode ? cap_code : table_codes[3 * gain_code +: 3];
    assign restore = gate;

    always @* begin
        if (addr[5])
            rdata = {2'b00, table_codes[3 * addr[4:0] +: 3]};
        else if (addr == ADDR_GAIN)
            rdata = gain_code;
        else if (addr == ADDR_MODE)
            rdata = {4'b0000, mode};
        else if (addr == ADDR_CAP)
            rdata = {2'b00, cap_code};
        else
            rdata = 5'd0;
    end

    // -------------------------------------------------------------------------
    // MODE, CAP and the table
    // -------------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= 1'b0;
            cap_code    <= CAP_RESET;
            table_codes <= {32{LUT_RESET}};
        end else begin
            if (write_mode)
                mode <= wdata[0];
            if (write_cap)
                cap_code <= wdata[2:0];
            if (write_table)
                table_codes[3 * addr[4:0] +: 3] <= wdata[2:0];
        end
    end

    // -------------------------------------------------------------------------
    // GAIN
    // -------------------------------------------------------------------------

    // A write while the sequencer is busy is held and lands on the edge that
    // releases the gate, so the gain never moves while the loop is closed.
    // A write on that edge itself wins over the held one.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_code  <= GAIN_RESET;
            held_gain  <= GAIN_RESET;
            held_valid <= 1'b0;
        end else if (gate_ending) begin
            if (write_gain)
                gain_code <= wdata;
            else if (held_valid)
                gain_code <= held_gain;
            held_valid <= 1'b0;
        end else if (busy) begin
            if (write_gain) begin
                held_gain  <= wdata;
                held_valid <= 1'b1;
            end
        end else if (write_gain) begin
            gain_code <= wdata;
        end
    end

    // -------------------------------------------------------------------------
    // Restore sequencer
    // -------------------------------------------------------------------------

    // request_last resets high, so a request that is already high when reset
    // is released does not count as an edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_last <= 1'b1;
            busy         <= 1'b0;
            gate         <= 1'b0;
            count        <= 5'd0;
        end else begin
            request_last <= restore_req;

            if (!busy) begin
                if (request_edge) begin
                    busy  <= 1'b1;
                    count <= BLANK_CYCLES - 5'd1;
                end
            end else if (!gate) begin
                if (count == 5'd0) begin
                    gate  <= 1'b1;
                    count <= GATE_CYCLES - 5'd1;
                end else begin
                    count <= count - 5'd1;
                end
            end else begin
                if (count == 5'd0) begin
                    gate <= 1'b0;
                    busy <= 1'b0;
                end else begin
                    count <= count - 5'd1;
                end
            end
        end
    end

endmodule
