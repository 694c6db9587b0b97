// ----------------------------------------------------------------------------
// controller_reset.sv          controller reset from an unknown state
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Error-free array
// ----------------------------------------------------------------------------
// Words and dout are unknown until written and read, as at power-up.
module reset_array (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);
    logic [15:0] memory [16];

    always @(posedge clk)
        if (ce === 1'b1 && we === 1'b1)
            memory[addr] <= din;
        else if (ce === 1'b1 && we === 1'b0)
            dout <= #120 memory[addr];
endmodule

module controller_reset;

    localparam real PERIOD  = 800.0;
    localparam int  OUTPUTS = 8;
    localparam int  TIMEOUT = 300;

    // -------------------------------------------------------------------------
    // Controllers
    // -------------------------------------------------------------------------
    // Unit 0 sees rst_n unknown, then falling. Unit 1 has rst_n low from time
    // zero, which gives no falling edge in a logic simulation.
    logic        clk, cal_bypass;
    logic [2:0]  code_in;
    logic        rst_n;
    logic        rst_n_low = 1'b0;
    logic [15:0] dout     [2];
    logic        ready    [2];
    logic        cal_fail [2];
    logic [2:0]  code     [2];
    logic        cal_sel  [2];
    logic        cal_ce   [2];
    logic        cal_we   [2];
    logic [3:0]  cal_addr [2];
    logic [15:0] cal_din  [2];
    logic        checking [2];

    sunretainsram_ctrl unit0 (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_bypass (cal_bypass),
        .code_in    (code_in),
        .dout       (dout[0]),
        .ready      (ready[0]),
        .cal_fail   (cal_fail[0]),
        .code       (code[0]),
        .cal_sel    (cal_sel[0]),
        .cal_ce     (cal_ce[0]),
        .cal_we     (cal_we[0]),
        .cal_addr   (cal_addr[0]),
        .cal_din    (cal_din[0])
    );

    sunretainsram_ctrl unit1 (
        .clk        (clk),
        .rst_n      (rst_n_low),
        .cal_bypass (cal_bypass),
        .code_in    (code_in),
        .dout       (dout[1]),
        .ready      (ready[1]),
        .cal_fail   (cal_fail[1]),
        .code       (code[1]),
        .cal_sel    (cal_sel[1]),
        .cal_ce     (cal_ce[1]),
        .cal_we     (cal_we[1]),
        .cal_addr   (cal_addr[1]),
        .cal_din    (cal_din[1])
    );

    // the user port is idle, so the mux passes only the controller
    for (genvar unit = 0; unit < 2; unit++) begin : arrays
        reset_array array (
            .clk  (clk),
            .ce   (cal_sel[unit] === 1'b1 && cal_ce[unit] === 1'b1),
            .we   (cal_we[unit]),
            .addr (cal_addr[unit]),
            .din  (cal_din[unit]),
            .dout (dout[unit])
        );
    end

    // The clock starts after rst_n falls. An edge while rst_n is unknown
    // would take the run branch of every flop, because an if on an unknown
    // condition takes its else branch, and hide a flop without reset.
    initial begin
        #(PERIOD / 2);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    // Every output of both units is looked at 1 ns after each clk edge while
    // its unit is out of reset or has held reset across two rising edges.
    string names [OUTPUTS] = '{"ready", "cal_fail", "code", "cal_sel", "cal_ce", "cal_we", "cal_addr", "cal_din"};
    int    unknown [OUTPUTS];
    logic  reported [2][OUTPUTS];
    string scenario;

    task automatic look(input int unit);
        logic [OUTPUTS-1:0] bad;

        bad[0] = (^ready[unit]    === 1'bx);
        bad[1] = (^cal_fail[unit] === 1'bx);
        bad[2] = (^code[unit]     === 1'bx);
        bad[3] = (^cal_sel[unit]  === 1'bx);
        bad[4] = (^cal_ce[unit]   === 1'bx);
        bad[5] = (^cal_we[unit]   === 1'bx);
        bad[6] = (^cal_addr[unit] === 1'bx);
        bad[7] = (^cal_din[unit]  === 1'bx);

        for (int output_index = 0; output_index < OUTPUTS; output_index++)
            if (bad[output_index]) begin
                unknown[output_index]++;
                if (!reported[unit][output_index])
                    $display("miss: %s: unit %0d %s unknown (at %0.0f ns)", scenario, unit,
                             names[output_index], $realtime);
                reported[unit][output_index] = 1'b1;
            end
    endtask

    always @(clk) begin
        #1;
        for (int unit = 0; unit < 2; unit++)
            if (checking[unit]) look(unit);
    end

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------
    task automatic begin_scenario(input string name);
        scenario = name;
        for (int unit = 0; unit < 2; unit++)
            for (int output_index = 0; output_index < OUTPUTS; output_index++)
                reported[unit][output_index] = 1'b0;
    endtask

    // Reset is asserted at offset ns after a clk fall and judged from the
    // second rising edge on.
    task automatic assert_reset(input real offset);
        @(negedge clk);
        #(offset);
        rst_n       = 1'b0;
        checking[0] = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        checking[0] = 1'b1;
        @(posedge clk);
    endtask

    task automatic release_reset(input logic bypass, input logic [2:0] bypass_code);
        cal_bypass = bypass;
        code_in    = bypass_code;
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    task automatic wait_ready(input int unit);
        int edges;
        edges = 0;
        while (ready[unit] !== 1'b1) begin
            @(posedge clk);
            edges++;
            if (edges > TIMEOUT)
                $fatal(1, "%s: unit %0d raised no ready within %0d clk edges, so the test cannot finish",
                       scenario, unit, TIMEOUT);
        end
        repeat (10) @(posedge clk);
    endtask

    initial begin
        int total;

        foreach (unknown[output_index]) unknown[output_index] = 0;
        checking[0] = 1'b0;
        checking[1] = 1'b0;

        // power-up: inputs unknown, rst_n falls from unknown
        begin_scenario("power_up");
        #(PERIOD / 4);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        checking[0] = 1'b1;
        checking[1] = 1'b1;
        repeat (2) @(posedge clk);
        cal_bypass = 1'b0;
        code_in    = 3'd0;
        @(negedge clk);
        #(PERIOD / 4);
        rst_n     = 1'b1;
        rst_n_low = 1'b1;
        wait_ready(0);
        wait_ready(1);

        // reset while the clock gate is asleep
        begin_scenario("reset_asleep");
        assert_reset(PERIOD / 8);
        release_reset(1'b0, 3'd0);
        repeat (50) @(posedge clk);

        // reset in the search, in the clk high phase, then a warm start
        begin_scenario("reset_in_search");
        assert_reset(PERIOD / 2 + PERIOD / 8);
        release_reset(1'b1, 3'd5);
        wait_ready(0);

        total = 0;
        foreach (unknown[output_index]) begin
            $display("unknown_%s = %0d", names[output_index], unknown[output_index]);
            total += unknown[output_index];
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
