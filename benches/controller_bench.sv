// ----------------------------------------------------------------------------
// controller_bench.sv          self-checking bench of the start-up controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_bench;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------
    localparam real PERIOD      = 800.0;    // 1.25 MHz calibration clock
    localparam real READ_DELAY  = 120.0;    // dout settles inside the clk high time
    localparam real MID_LOW     = -200.0;   // release offset from clk rising, mid low phase
    localparam int  WORDS       = 16;
    localparam int  PROBES      = 4;
    localparam int  CAL_READS   = (PROBES + 1) * WORDS;
    localparam int  READY_EDGE  = 111;
    localparam int  BYPASS_EDGE = 4;
    localparam int  TIMEOUT     = 300;
    localparam int  MAX_CASES   = 32;

    // -------------------------------------------------------------------------
    // Controller and port mux
    // -------------------------------------------------------------------------
    logic        clk, rst_n, cal_bypass;
    logic [2:0]  code_in;
    logic        ce, we;
    logic [3:0]  addr;
    logic [15:0] din, dout;
    logic        ready, cal_fail, cal_sel, cal_ce, cal_we;
    logic [2:0]  code;
    logic [3:0]  cal_addr;
    logic [15:0] cal_din;

    sunretainsram_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_bypass (cal_bypass),
        .code_in    (code_in),
        .dout       (dout),
        .ready      (ready),
        .cal_fail   (cal_fail),
        .code       (code),
        .cal_sel    (cal_sel),
        .cal_ce     (cal_ce),
        .cal_we     (cal_we),
        .cal_addr   (cal_addr),
        .cal_din    (cal_din)
    );

    logic        port_ce, port_we;
    logic [3:0]  port_addr;
    logic [15:0] port_din;

    assign port_ce   = cal_sel ? cal_ce   : ce;
    assign port_we   = cal_sel ? cal_we   : we;
    assign port_addr = cal_sel ? cal_addr : addr;
    assign port_din  = cal_sel ? cal_din  : din;

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Bench state
    // -------------------------------------------------------------------------
    integer      error_seed, user_seed;
    int          failures;
    string       case_name;
    int          case_failures;
    logic        checking, asleep, noise;

    real         error_rate [8];
    logic [15:0] memory [WORDS];
    logic [15:0] shadow [WORDS];

    int          cal_reads, cal_writes, user_reads, gate_wakes, output_moves;
    logic [2:0]  read_code  [CAL_READS];
    logic [3:0]  read_addr  [CAL_READS];
    logic        read_wrong [CAL_READS];
    logic [3:0]  write_addr [WORDS];
    logic [15:0] write_data [WORDS];

    logic        read_pending;
    logic [3:0]  pending_word;
    logic [15:0] pending_data;

    logic        port_open_seen, unknown_seen;

    function automatic logic [15:0] checkerboard(input logic [3:0] word);
        return word[0] ? 16'hAAAA : 16'h5555;
    endfunction

    task automatic miss(input string text);
        failures++;
        case_failures++;
        $display("miss: %s: %s (at %0.0f ns)", case_name, text, $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Error profile
    // -------------------------------------------------------------------------
    // One line a code: the code (0 to 7) and the chance that a bit of a read
    // at that code is wrong (0 passes, 1 fails). Lines starting with # are
    // comments. A missing, short or garbled table stops the bench.
    task automatic load_profile(input string path);
        integer fd, fields, table_code;
        real    rate;
        string  line, word;
        logic   seen [8];

        foreach (seen[index]) seen[index] = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "error profile %s cannot be opened", path);

        while (!$feof(fd)) begin
            line = "";
            fields = $fgets(line, fd);
            word = "";
            if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%d %f %s", table_code, rate, word);
            if (fields != 2)
                $fatal(1, "error profile %s: unreadable line '%s'", path, line);
            if (table_code < 0 || table_code > 7 || seen[table_code])
                $fatal(1, "error profile %s: code %0d out of range or repeated", path, table_code);
            if (rate < 0.0 || rate > 1.0)
                $fatal(1, "error profile %s: rate %g outside 0 to 1", path, rate);
            error_rate[table_code] = rate;
            seen[table_code]       = 1'b1;
        end
        $fclose(fd);

        foreach (seen[index])
            if (!seen[index])
                $fatal(1, "error profile %s: code %0d missing", path, index);
    endtask

    function automatic logic [15:0] error_mask(input real rate);
        logic [15:0] mask;
        mask = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if ($unsigned($random(error_seed)) / 4294967296.0 < rate)
                mask[bit_index] = 1'b1;
        return mask;
    endfunction

    // -------------------------------------------------------------------------
    // Behavioural array
    // -------------------------------------------------------------------------
    // A read at a code whose rate is nonzero flips bits at random. Reads by
    // the controller are logged for the search check, user reads are checked
    // against the shadow of the user's writes at the next clk fall.
    always @(posedge clk) begin
        logic [15:0] mask;

        if (port_ce === 1'b1 && port_we === 1'b1) begin
            memory[port_addr] <= port_din;
            if (cal_sel === 1'b1) begin
                if (cal_writes < WORDS) begin
                    write_addr[cal_writes] = port_addr;
                    write_data[cal_writes] = port_din;
                end
                cal_writes++;
            end else begin
                shadow[port_addr] = port_din;
            end
        end

        if (port_ce === 1'b1 && port_we === 1'b0) begin
            mask = (^code === 1'bx) ? 16'hFFFF : error_mask(error_rate[code]);
            dout <= #(READ_DELAY) memory[port_addr] ^ mask;
            if (cal_sel === 1'b1) begin
                if (cal_reads < CAL_READS) begin
                    read_code[cal_reads]  = code;
                    read_addr[cal_reads]  = port_addr;
                    read_wrong[cal_reads] = (mask != 16'h0000);
                end
                cal_reads++;
            end else begin
                read_pending = 1'b1;
                pending_word = port_addr;
                pending_data = shadow[port_addr];
                user_reads++;
            end
        end else if (^port_ce === 1'bx && checking && rst_n === 1'b1) begin
            if (!unknown_seen) miss("port command unknown at clk rising");
            unknown_seen = 1'b1;
        end
    end

    always @(negedge clk)
        if (read_pending) begin
            read_pending = 1'b0;
            if (dout !== pending_data)
                miss($sformatf("user read of word %0d gave %h, expected %h", pending_word, dout, pending_data));
        end

    // -------------------------------------------------------------------------
    // User port
    // -------------------------------------------------------------------------
    // While noise is on the user port issues random commands every cycle,
    // which the port mux must keep away from the array until ready.
    always @(negedge clk)
        if (noise) begin
            ce   = $random(user_seed);
            we   = $random(user_seed);
            addr = $random(user_seed);
            din  = $random(user_seed);
        end

    task automatic idle_port;
        ce   = 1'b0;
        we   = 1'b0;
        addr = 4'd0;
        din  = 16'h0000;
    endtask

    task automatic user_command(input logic write, input logic [3:0] word, input logic [15:0] data);
        @(negedge clk);
        ce   = 1'b1;
        we   = write;
        addr = word;
        din  = data;
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    logic [27:0] outputs;
    assign outputs = {ready, cal_fail, code, cal_sel, cal_ce, cal_we, cal_addr, cal_din};

    always @(posedge clk)
        if (checking && rst_n === 1'b1) begin
            if (ready === 1'b0 && cal_sel !== 1'b1 && !port_open_seen) begin
                port_open_seen = 1'b1;
                miss("port mux open to the user while ready is low");
            end
            if ((^outputs === 1'bx) && !unknown_seen) begin
                unknown_seen = 1'b1;
                miss($sformatf("controller output unknown after reset (%b)", outputs));
            end
        end

    // The controller must not see a clock edge once asleep.
    always @(posedge dut.gclk)
        if (asleep) gate_wakes++;

    always @(ready, cal_fail, code, cal_sel, cal_ce, cal_we, cal_addr, cal_din)
        if (asleep) output_moves++;

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------
    task automatic start_case(input string name);
        case_name      = name;
        case_failures  = 0;
        checking       = 1'b0;
        asleep         = 1'b0;
        port_open_seen = 1'b0;
        unknown_seen   = 1'b0;
    endtask

    // Reset across three clk edges, then release at offset ns from a clk
    // rising edge (negative before it) or, with on_fall, from a falling edge.
    task automatic reset_and_release(input logic bypass, input logic [2:0] bypass_code,
                                     input real offset, input logic on_fall);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n      = 1'b0;
        cal_bypass = bypass;
        code_in    = bypass_code;
        noise      = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        checking = 1'b1;

        cal_reads    = 0;
        cal_writes   = 0;
        user_reads   = 0;
        gate_wakes   = 0;
        output_moves = 0;
        read_pending = 1'b0;

        if (on_fall) @(posedge clk);
        else         @(negedge clk);
        #(PERIOD / 2 + offset);
        rst_n = 1'b1;
    endtask

    // Clk rising edges from the release to the one that raised ready, or
    // TIMEOUT + 1 when ready never rose.
    task automatic wait_ready(output int edges);
        edges = 0;
        while (ready !== 1'b1 && edges <= TIMEOUT) begin
            @(posedge clk);
            #1;
            edges++;
        end
        noise = 1'b0;
        idle_port();
        if (ready !== 1'b1) begin
            miss($sformatf("ready not raised within %0d clk edges", TIMEOUT));
            return;
        end

        // the port returns to the user at the next clk fall
        @(negedge clk);
        #1;
        asleep = 1'b1;
        @(posedge clk);
        #1;
        if (cal_sel !== 1'b0)
            miss("port mux not returned to the user one clk fall after ready");
    endtask

    task automatic check_contents(input string what);
        int wrong_words;
        wrong_words = 0;
        for (int word = 0; word < WORDS; word++)
            if (memory[word] !== shadow[word])
                wrong_words++;
        if (wrong_words != 0)
            miss($sformatf("%0d words differ from %s at ready", wrong_words, what));
    endtask

    // Writes every word, reads it back, then reads a word in the cycle after
    // its write and twice in a row. Skipped where the calibrated code reads
    // with errors, because the array model would then flip user bits too.
    task automatic user_accesses;
        logic [15:0] data;
        logic [3:0]  word;

        if (error_rate[code] != 0.0) begin
            $display("note: %s: user accesses not run, code %0d reads with errors in this profile",
                     case_name, code);
            return;
        end

        for (int index = 0; index < WORDS; index++) begin
            data = $random(user_seed);
            user_command(1'b1, index[3:0], data);
        end
        for (int index = 0; index < WORDS; index++)
            user_command(1'b0, 4'(WORDS - 1 - index), 16'h0000);
        for (int index = 0; index < 4; index++) begin
            word = $random(user_seed);
            data = $random(user_seed);
            user_command(1'b1, word, data);
            user_command(1'b0, word, 16'h0000);
            user_command(1'b0, word, 16'h0000);
        end
        @(negedge clk);
        idle_port();
        repeat (2) @(posedge clk);

        if (user_reads != WORDS + 8)
            miss($sformatf("%0d user reads reached the array, expected %0d", user_reads, WORDS + 8));
    endtask

    task automatic check_asleep;
        repeat (4) @(posedge clk);
        if (gate_wakes != 0)
            miss($sformatf("gated clock rose %0d times after ready", gate_wakes));
        if (output_moves != 0)
            miss($sformatf("controller outputs moved %0d times after ready", output_moves));
    endtask

    // -------------------------------------------------------------------------
    // Calibration case
    // -------------------------------------------------------------------------
    // The search is checked against a model of the binary search fed with
    // the errors that the array actually injected, so a profile with a rate
    // between 0 and 1 is checked as strictly as a pass/fail one.
    task automatic calibration_case(input string name, input string path);
        int         edges, low, high, middle, probe_code, margin, index;
        logic       probe_wrong, code_miss, addr_miss, expect_fail;
        int         first_pass;
        logic       pass_fail;

        start_case(name);
        load_profile(path);
        for (int word = 0; word < WORDS; word++)
            shadow[word] = checkerboard(word[3:0]);

        reset_and_release(1'b0, 3'($random(user_seed)), MID_LOW, 1'b0);
        wait_ready(edges);
        if (ready !== 1'b1) return;

        if (edges != READY_EDGE)
            miss($sformatf("ready on clk edge %0d after the release, expected %0d", edges, READY_EDGE));

        // checkerboard writes
        if (cal_writes != WORDS)
            miss($sformatf("%0d calibration writes, expected %0d", cal_writes, WORDS));
        for (index = 0; index < WORDS && index < cal_writes; index++)
            if (write_addr[index] != index[3:0] || write_data[index] != checkerboard(index[3:0])) begin
                miss($sformatf("calibration write %0d went to word %0d with %h", index,
                               write_addr[index], write_data[index]));
                break;
            end

        // probes and verify
        if (cal_reads != CAL_READS)
            miss($sformatf("%0d calibration reads, expected %0d", cal_reads, CAL_READS));
        low  = 0;
        high = 8;
        for (int probe = 0; probe <= PROBES; probe++) begin
            if (probe < PROBES) begin
                middle     = (low + high) / 2;
                probe_code = (middle > 7) ? 7 : middle;
            end else begin
                margin     = (low >= 7) ? 7 : low + 1;
                probe_code = margin;
            end

            probe_wrong = 1'b0;
            code_miss   = 1'b0;
            addr_miss   = 1'b0;
            for (int word = 0; word < WORDS; word++) begin
                index = probe * WORDS + word;
                if (index >= cal_reads) break;
                if (read_code[index] !== probe_code[2:0]) code_miss = 1'b1;
                if (read_addr[index] !== word[3:0])       addr_miss = 1'b1;
                probe_wrong |= read_wrong[index];
            end
            if (code_miss && probe < PROBES)
                miss($sformatf("probe %0d not read at code %0d", probe, probe_code));
            if (code_miss && probe == PROBES)
                miss($sformatf("verify read not at code %0d", probe_code));
            if (addr_miss)
                miss($sformatf("probe %0d did not read words 0 to 15 in order", probe));

            if (probe < PROBES && low != high) begin
                if (probe_wrong) low  = middle + 1;
                else             high = middle;
            end
            if (probe == PROBES)
                expect_fail = probe_wrong;
        end

        if (code !== margin[2:0])
            miss($sformatf("code %0d, the search and margin give %0d", code, margin));
        if (cal_fail !== expect_fail)
            miss($sformatf("cal_fail %0d, the verify read gives %0d", cal_fail, expect_fail));

        // A pass/fail profile in which errors never return above a passing
        // code also fixes the answer: the first passing code plus one,
        // saturating at 7.
        pass_fail  = 1'b1;
        first_pass = 8;
        for (int table_code = 7; table_code >= 0; table_code--) begin
            if (error_rate[table_code] != 0.0 && error_rate[table_code] != 1.0) pass_fail = 1'b0;
            if (error_rate[table_code] == 0.0 && first_pass == table_code + 1) first_pass = table_code;
            if (error_rate[table_code] == 0.0 && first_pass != table_code)     pass_fail = 1'b0;
        end
        if (pass_fail) begin
            if (code !== ((first_pass >= 7) ? 3'd7 : 3'(first_pass + 1)))
                miss($sformatf("code %0d for first passing code %0d", code, first_pass));
            if (cal_fail !== (first_pass == 8))
                miss($sformatf("cal_fail %0d for first passing code %0d", cal_fail, first_pass));
        end

        check_contents("the checkerboard");
        user_accesses();
        check_asleep();

        $display("case %s: code %0d, cal_fail %0d, ready on edge %0d, %0d misses",
                 name, code, cal_fail, edges, case_failures);
    endtask

    // -------------------------------------------------------------------------
    // Bypass case
    // -------------------------------------------------------------------------
    task automatic bypass_case(input string name, input logic [2:0] bypass_code,
                               input real offset, input logic on_fall);
        int edges;

        start_case(name);
        foreach (error_rate[table_code]) error_rate[table_code] = 0.0;
        for (int word = 0; word < WORDS; word++) begin
            memory[word] = $random(user_seed);
            shadow[word] = memory[word];
        end

        reset_and_release(1'b1, bypass_code, offset, on_fall);
        wait_ready(edges);
        if (ready !== 1'b1) return;

        if (!(edges == BYPASS_EDGE || (offset == 0.0 && edges == BYPASS_EDGE - 1)))
            miss($sformatf("ready on clk edge %0d after the release, expected %0d", edges, BYPASS_EDGE));
        if (code !== bypass_code)
            miss($sformatf("code %0d, code_in %0d", code, bypass_code));
        if (cal_fail !== 1'b0)
            miss("cal_fail raised by the bypass");
        if (cal_reads != 0 || cal_writes != 0)
            miss($sformatf("bypass issued %0d reads and %0d writes", cal_reads, cal_writes));

        check_contents("the contents before reset");
        user_accesses();
        check_asleep();

        $display("case %s: code %0d, cal_fail %0d, ready on edge %0d, %0d misses",
                 name, code, cal_fail, edges, case_failures);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        string  list, single, line, name, path;
        integer fd, fields, seed;
        string  names [MAX_CASES];
        string  paths [MAX_CASES];
        int     cases;

        failures  = 0;
        checking  = 1'b0;
        asleep    = 1'b0;
        noise     = 1'b0;
        case_name = "start";
        idle_port();
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        error_seed = seed;
        user_seed  = seed + 1000;

        // cases from a list of "name path" lines, or one profile
        cases = 0;
        if ($value$plusargs("profiles=%s", list)) begin
            fd = $fopen(list, "r");
            if (fd == 0)
                $fatal(1, "profile list %s cannot be opened", list);
            while (!$feof(fd)) begin
                line = "";
                fields = $fgets(line, fd);
                name = "";
                if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#")
                    continue;
                if ($sscanf(line, "%s %s", name, path) != 2 || cases >= MAX_CASES)
                    $fatal(1, "profile list %s: unreadable line '%s'", list, line);
                names[cases] = name;
                paths[cases] = path;
                cases++;
            end
            $fclose(fd);
        end
        if ($value$plusargs("profile=%s", single)) begin
            if (cases >= MAX_CASES)
                $fatal(1, "more than %0d error profiles", MAX_CASES);
            names[cases] = "profile";
            paths[cases] = single;
            cases++;
        end
        if (cases == 0)
            $fatal(1, "no error profile given (+profiles=LIST or +profile=TABLE)");

        // power-up: rst_n unknown, then low
        rst_n      = 1'bx;
        cal_bypass = 1'bx;
        code_in    = 3'bxxx;
        #(PERIOD / 8);

        for (int index = 0; index < cases; index++)
            calibration_case(names[index], paths[index]);

        // warm starts at every code, released mid low phase
        for (int bypass_code = 0; bypass_code < 8; bypass_code++)
            bypass_case($sformatf("bypass_code_%0d", bypass_code), 3'(bypass_code), MID_LOW, 1'b0);

        // warm starts released near a clk edge
        bypass_case("bypass_rise_minus_1ns",  3'd5, -1.0,   1'b0);
        bypass_case("bypass_rise_minus_1ps",  3'd2, -0.001, 1'b0);
        bypass_case("bypass_rise_on_edge",    3'd6,  0.0,   1'b0);
        bypass_case("bypass_rise_plus_1ps",   3'd1,  0.001, 1'b0);
        bypass_case("bypass_rise_plus_1ns",   3'd3,  1.0,   1'b0);
        bypass_case("bypass_fall_minus_1ps",  3'd4, -0.001, 1'b1);
        bypass_case("bypass_fall_on_edge",    3'd7,  0.0,   1'b1);
        bypass_case("bypass_fall_plus_1ps",   3'd0,  0.001, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
