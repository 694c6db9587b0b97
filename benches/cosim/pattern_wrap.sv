// ----------------------------------------------------------------------------
// pattern_wrap.sv              controller, shadow and scoreboard for d_cosim
// ----------------------------------------------------------------------------
// Bench code only. Compiled with -DFULL_ARRAY every bit has a transistor cell;
// without it only the far row (15) and the far column (15) have one, and the
// controller sees the shadow copy of the writes for every other bit.
`timescale 1ns / 1ps

module pattern_wrap (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [15:0] dout,
    output logic        ready,
    output logic        cal_fail,
    output logic [2:0]  code,
    output logic        cal_sel,
    output logic        cal_ce,
    output logic        cal_we,
    output logic [3:0]  cal_addr,
    output logic [15:0] cal_din,
    output logic [7:0]  errors,
    output logic [7:0]  checked,
    output logic [7:0]  early
);

    localparam int FAR = 15;

    // -------------------------------------------------------------------------
    // Transistor bits
    // -------------------------------------------------------------------------
    function automatic logic [15:0] real_bits(input logic [3:0] word);
`ifdef FULL_ARRAY
        return 16'hFFFF;
`else
        return (word == FAR) ? 16'hFFFF : 16'h8000;
`endif
    endfunction

    function automatic logic [7:0] count_ones(input logic [15:0] value);
        logic [7:0] total;
        total = 0;
        for (int i = 0; i < 16; i++)
            total += value[i];
        return total;
    endfunction

    // -------------------------------------------------------------------------
    // Controller under test
    // -------------------------------------------------------------------------
    logic [15:0] ctrl_dout;

    sunretainsram_ctrl controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_bypass (1'b0),
        .code_in    (3'd0),
        .dout       (ctrl_dout),
        .ready      (ready),
        .cal_fail   (cal_fail),
        .code       (code),
        .cal_sel    (cal_sel),
        .cal_ce     (cal_ce),
        .cal_we     (cal_we),
        .cal_addr   (cal_addr),
        .cal_din    (cal_din)
    );

    // -------------------------------------------------------------------------
    // Shadow of every write
    // -------------------------------------------------------------------------
    logic [15:0] shadow [16];
    logic [15:0] expected;
    logic [3:0]  read_word;
    logic        scored_read;

    // The controller's verifying read is the checkerboard read at the
    // calibrated code, so the scoreboard counts it with the user reads.
    logic        verifying;
    assign verifying = (controller.state == controller.VERIFY);

    initial begin
        for (int i = 0; i < 16; i++)
            shadow[i] = 16'h0000;
        expected  = 16'h0000;
        read_word = 4'd0;
        scored_read = 1'b0;
        errors    = 8'd0;
        checked   = 8'd0;
        early     = 8'd0;
    end

    // The port mux takes the controller's command while cal_sel is high.
    logic        port_ce, port_we;
    logic [3:0]  port_addr;
    logic [15:0] port_din;

    assign port_ce   = cal_sel ? cal_ce   : ce;
    assign port_we   = cal_sel ? cal_we   : we;
    assign port_addr = cal_sel ? cal_addr : addr;
    assign port_din  = cal_sel ? cal_din  : din;

    // -------------------------------------------------------------------------
    // Scoreboard
    // -------------------------------------------------------------------------
    // dout of a read is compared on the next edge, before the next read has
    // moved it. Only bits with a transistor cell count. The scored reads are
    // the user's and the controller's verifying read.
    always @(posedge clk) begin
        if (scored_read) begin
            errors  <= errors + count_ones((dout ^ expected) & real_bits(read_word));
            checked <= checked + 8'd1;
        end

        scored_read <= 1'b0;
        // a user command that the port mux ignored
        if (cal_sel && ce)
            early <= early + 8'd1;

        if (port_ce && port_we)
            shadow[port_addr] <= port_din;
        if (port_ce && !port_we) begin
            read_word <= port_addr;
            expected  <= shadow[port_addr];
            scored_read <= !cal_sel || verifying;
        end
    end

    assign ctrl_dout = (dout & real_bits(read_word)) | (expected & ~real_bits(read_word));

endmodule
