// ----------------------------------------------------------------------------
// sunretainsram_ctrl.sv        start-up calibration and port control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sunretainsram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_bypass,
    input  logic [2:0]  code_in,
    input  logic [15:0] dout,
    output logic        ready,
    output logic        cal_fail,
    output logic [2:0]  code,
    output logic        cal_sel,
    output logic        cal_ce,
    output logic        cal_we,
    output logic [3:0]  cal_addr,
    output logic [15:0] cal_din
);

    // -------------------------------------------------------------------------
    // Sequence lengths
    // -------------------------------------------------------------------------
    localparam int WORDS       = 16;
    localparam int PROBES      = 4;
    // A read fires on every edge. dout is registered on the falling edge of
    // the cycle in which it fired, so no read moves dout on the edge that
    // registers it. Two steps drain the pipe.
    localparam int READ_STEPS  = WORDS + 2;
    localparam int WRITE_STEPS = WORDS + 1;

    typedef enum logic [2:0] {
        START,
        WRITE,
        SEARCH,
        VERIFY,
        DONE
    } state_t;

    // -------------------------------------------------------------------------
    // Reset release synchroniser
    // -------------------------------------------------------------------------
    // rst_n asserts at once and releases two clk edges later, so every flop
    // leaves reset in the same cycle whatever the release's phase.
    logic [1:0] release_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    logic run_n;
    assign run_n = release_sync[1];

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // The enable is latched while clk is low, so the gated clock has no glitch.
    // After ready the controller sleeps until the next reset.
    // The gated clock also skips the edge on which run_n rises. At 0.8 V the
    // released reset can reach the flops ahead of that gated edge, and some
    // of them would then take it, so their first edge comes a cycle later,
    // with the reset well released.
    logic clock_enable, enable_latched, gclk;

    assign clock_enable = run_n && !ready;

    always_latch
        if (!clk) enable_latched = clock_enable;

    assign gclk = clk & enable_latched;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    state_t      state;
    logic [5:0]  step;
    logic [2:0]  probe;
    logic [3:0]  low, high;
    logic [15:0] dout_q, expected_q;
    logic        compare_valid, error_seen;

    function automatic logic [15:0] checkerboard(input logic [3:0] word);
        return word[0] ? 16'hAAAA : 16'h5555;
    endfunction

    // The bounds are summed at five bits, because low and high are both 8
    // once no code has passed.
    logic [4:0] bounds_sum;
    logic [3:0] middle;
    assign bounds_sum = low + high;
    assign middle     = bounds_sum[4:1];

    logic last_step;
    always_comb
        case (state)
            WRITE:          last_step = (step == WRITE_STEPS - 1);
            SEARCH, VERIFY: last_step = (step == READ_STEPS - 1);
            default:        last_step = 1'b1;
        endcase

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            state    <= START;
            step     <= '0;
            probe    <= '0;
            low      <= 4'd0;
            high     <= 4'd8;
            code     <= 3'd0;
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            step <= last_step ? '0 : step + 6'd1;

            case (state)
                START:
                    if (cal_bypass) begin
                        code  <= code_in;
                        state <= DONE;
                    end else begin
                        state <= WRITE;
                    end

                WRITE:
                    if (last_step) begin
                        state <= SEARCH;
                        code  <= middle[2:0];
                    end

                SEARCH:
                    if (last_step) begin
                        // Narrow the interval that holds the first passing code.
                        // A probe with nothing left to narrow still runs, so the
                        // search always takes four probes.
                        logic [3:0] next_low, next_high, next_middle;
                        logic [4:0] next_sum;
                        next_low  = low;
                        next_high = high;
                        if (low != high) begin
                            if (error_seen) next_low  = middle + 4'd1;
                            else            next_high = middle;
                        end
                        next_sum    = next_low + next_high;
                        next_middle = next_sum[4:1];
                        low   <= next_low;
                        high  <= next_high;
                        probe <= probe + 3'd1;
                        if (probe == PROBES - 1) begin
                            // one code of margin, saturating at 7
                            code  <= (next_low >= 4'd7) ? 3'd7 : next_low[2:0] + 3'd1;
                            state <= VERIFY;
                        end else begin
                            code <= (next_middle > 4'd7) ? 3'd7 : next_middle[2:0];
                        end
                    end

                VERIFY:
                    if (last_step) begin
                        cal_fail <= error_seen;
                        state    <= DONE;
                    end

                DONE:
                    ready <= 1'b1;

                default:
                    state <= START;
            endcase
        end

    // -------------------------------------------------------------------------
    // Read compare pipeline
    // -------------------------------------------------------------------------
    // A read presented in one step fires on the next rising edge. Its dout is
    // registered half a cycle later and compared on the rising edge after
    // that, so the compare has a cycle of its own.
    logic        reading, read_fired;
    logic [15:0] fired_expected;

    assign reading = (state == SEARCH) || (state == VERIFY);

    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            read_fired     <= 1'b0;
            fired_expected <= '0;
        end else begin
            read_fired     <= cal_ce && !cal_we;
            fired_expected <= checkerboard(cal_addr);
        end

    always_ff @(negedge gclk or negedge run_n)
        if (!run_n) begin
            dout_q        <= '0;
            expected_q    <= '0;
            compare_valid <= 1'b0;
        end else begin
            compare_valid <= read_fired;
            if (read_fired) begin
                dout_q     <= dout;
                expected_q <= fired_expected;
            end
        end

    always_ff @(posedge gclk or negedge run_n)
        if (!run_n)
            error_seen <= 1'b0;
        else if (reading && last_step)
            error_seen <= 1'b0;
        else if (compare_valid && dout_q != expected_q)
            error_seen <= 1'b1;

    // -------------------------------------------------------------------------
    // Port mux commands
    // -------------------------------------------------------------------------
    // Commands change on the falling edge, half a cycle away from the rising
    // edge on which the input latches close, so the latches have a half cycle
    // of hold margin whatever the controller's clock delay.
    logic        next_ce, next_we;
    logic [3:0]  next_addr;
    logic [15:0] next_din;

    always_comb begin
        next_ce   = 1'b0;
        next_we   = 1'b0;
        next_addr = 4'd0;
        next_din  = 16'h0000;

        case (state)
            WRITE:
                if (step < 6'(WORDS)) begin
                    next_ce   = 1'b1;
                    next_we   = 1'b1;
                    next_addr = step[3:0];
                    next_din  = checkerboard(step[3:0]);
                end

            SEARCH, VERIFY:
                if (step < 6'(WORDS)) begin
                    next_ce   = 1'b1;
                    next_addr = step[3:0];
                end

            default: ;
        endcase
    end

    always_ff @(negedge gclk or negedge run_n)
        if (!run_n) begin
            cal_ce   <= 1'b0;
            cal_we   <= 1'b0;
            cal_addr <= 4'd0;
            cal_din  <= 16'h0000;
        end else begin
            cal_ce   <= next_ce;
            cal_we   <= next_we;
            cal_addr <= next_addr;
            cal_din  <= next_din;
        end

    // The port returns to the user on the falling edge after ready rises.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) cal_sel <= 1'b1;
        else        cal_sel <= !ready;

endmodule
