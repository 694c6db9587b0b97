// ----------------------------------------------------------------------------
// ctrl_cycles_tb.sv            calibration length and code of the controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_cycles_tb;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic [15:0] dout = 16'h0000;
    logic        ready, cal_fail, cal_sel, cal_ce, cal_we;
    logic [2:0]  code;
    logic [3:0]  cal_addr, read_addr;
    logic [15:0] cal_din;
    logic [15:0] memory [16];
    integer      first_pass, edges = 0, release_edge = -1, verify_edge = -1;

    sunretainsram_ctrl dut (.clk, .rst_n, .cal_bypass(1'b0), .code_in(3'd0), .dout, .ready, .cal_fail,
                            .code, .cal_sel, .cal_ce, .cal_we, .cal_addr, .cal_din);

    always #500 clk = ~clk;

    // array model: a read is right only at a code at or above first_pass
    always @(posedge clk) begin
        edges <= edges + 1;
        if (cal_ce && cal_we)
            memory[cal_addr] <= cal_din;
        if (cal_ce && !cal_we) begin
            read_addr = cal_addr;
            #40 dout = (code >= first_pass) ? memory[read_addr] : ~memory[read_addr];
        end
    end

    // edge after the release on which the verifying read fires its first word
    always @(posedge clk)
        if (verify_edge < 0 && dut.state == dut.VERIFY && cal_ce && !cal_we)
            verify_edge = edges + 1 - release_edge;

    initial begin
        if (!$value$plusargs("first_pass=%d", first_pass))
            first_pass = 1;
        #1200 rst_n = 1'b1;
        release_edge = edges;
        wait (ready);
        $display("ready_edge = %0d", edges - release_edge);
        $display("code = %0d", code);
        $display("cal_fail = %0d", cal_fail);
        $display("verify_edge = %0d", verify_edge);
        $finish;
    end
endmodule
