// Sequence testbench of sar around a real-valued model of the replica and the comparator (Icarus, -g2012).
// Last line: "logic_tb: <checks> checks, <failures> failures".
`timescale 1ns / 1ps

module logic_tb;
    localparam real HALF = 15.625;  // 32 MHz
    localparam integer WAIT = 192, SETTLE = 5, WINDOW = 16, PER_BIT = 22, DONE_EDGE = 302;

    // replica and threshold
    localparam real VREF = 0.125;           // reference across Gr's inputs (V)
    localparam real VTH = 0.3966;           // comparator threshold (V)
    localparam real OFFSET = 0.004;         // Gr input offset, cancelled by the chopper (V)
    localparam real LSB = 0.0176 / 0.764;   // one trim step, share of the code-0 gm
    localparam real RATE_TT = 4.838e6;      // gm/C at code 0 and the typical process (1/s)
    localparam real TW = WINDOW * 2 * HALF * 1e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;  // no reset before the first one: outputs are X until then
    wire        cmp;
    wire  [4:0] code;
    wire        int_rst, strobe, chop, done;

    sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .int_rst(int_rst), .strobe(strobe), .chop(chop),
             .done(done));

    always #(HALF) clk = ~clk;

    integer failures = 0, checks = 0, printed = 0;

    // replica integrator: gm(code)/C = process_factor * RATE_TT * (1 + code * LSB), shorted while int_rst is high
    real     process_factor = 1.0;
    real     held_v = 0.0;
    realtime since = 0.0;
    logic    reset_was = 1'b1, chop_was = 1'b0, unknown = 1'b0;
    logic [4:0] code_was = 5'd16;

    function automatic real rate(input logic [4:0] c);
        rate = process_factor * RATE_TT * (1.0 + c * LSB);
    endfunction

    // replica output now, from the last change of its inputs
    function automatic real replica();
        if (reset_was === 1'b1) replica = 0.0;
        else replica = held_v + rate(code_was) * (VREF + (chop_was ? -OFFSET : OFFSET)) * ($realtime - since) * 1e-9;
    endfunction

    always @(int_rst or chop or code) begin
        held_v = replica();
        since = $realtime;
        // an unknown input spoils the rest of the window
        if (int_rst === 1'b1) unknown = 1'b0;
        else if ($isunknown({int_rst, chop, code})) unknown = 1'b1;
        reset_was = int_rst;
        chop_was = chop;
        code_was = code;
    end

    // StrongARM and SR latch: samples at strobe's rising edge, decides 1 ns later, holds until the next strobe
    logic decision = 1'b0, scramble = 1'b0, noise = 1'b0;
    real  sampled;
    always @(posedge strobe) begin
        sampled = replica();
        #1 decision = unknown ? 1'bx : sampled > VTH;
    end
    always @(posedge clk) noise <= $random;
    assign cmp = scramble ? noise : decision;

    // process factor that makes `target` the right answer, with the decision point half a step above it;
    // -1 and 32 are beyond both ends of the range
    function automatic real process_for(input integer target);
        real gm_ratio;
        if (target < 0) gm_ratio = 1.04;
        else if (target > 31) gm_ratio = 0.96 / (1.0 + 31 * LSB);
        else gm_ratio = 1.0 / (1.0 + (target + 0.5) * LSB);
        process_for = gm_ratio * VTH / (VREF * TW * RATE_TT);
    endfunction

    // largest code whose integrated reference stays at or below the threshold
    function automatic integer answer_of(input real p);
        integer c;
        answer_of = 0;
        for (c = 0; c < 32; c = c + 1)
            if (p * RATE_TT * (1.0 + c * LSB) * VREF * TW <= VTH) answer_of = c;
    endfunction

    integer answer = 0;

    // edge count since rst_n rose (0 while in reset) and the edge where done rose
    integer edge_n = 0, done_edge = -1, strobes = 0, low_periods = 0, chop_periods = 0;
    logic   checking = 1'b0;
    always @(negedge rst_n) begin
        edge_n = 0;
        done_edge = -1;
        strobes = 0;
        low_periods = 0;
        chop_periods = 0;
    end
    always @(posedge done) done_edge = edge_n;

    // expected {chop, done, strobe, int_rst, code} after edge n of a search that ends at code t
    function automatic [8:0] expected(input integer n, input integer t);
        integer m, b, p, c;
        begin
            if (n < WAIT) begin
                expected = {4'b0001, 5'd16};
            end else if (n >= DONE_EDGE) begin
                expected = {4'b0101, t[4:0]};
            end else begin
                m = n - WAIT;
                b = 4 - m / PER_BIT;   // bit under trial
                p = m % PER_BIT;       // period within the bit
                c = ((t >> (b + 1)) << (b + 1)) | (1 << b);  // decided bits above, trial bit, zeros below
                expected = {p >= SETTLE + WINDOW / 2, 1'b0, p == PER_BIT - 1, p < SETTLE, c[4:0]};
            end
        end
    endfunction

    task automatic fail(input [8*60-1:0] what, input [8:0] got, input [8:0] want);
        begin
            failures = failures + 1;
            if (printed < 30) begin
                $display("FAIL t=%0t edge %0d answer %0d: %0s: got chop/done/strobe/int_rst/code %b/%b/%b/%b/%0d, want %b/%b/%b/%b/%0d",
                         $time, edge_n, answer, what, got[8], got[7], got[6], got[5], got[4:0],
                         want[8], want[7], want[6], want[5], want[4:0]);
                printed = printed + 1;
            end
        end
    endtask

    task automatic check(input [8*60-1:0] what, input [8:0] want);
        logic [8:0] got;
        begin
            got = {chop, done, strobe, int_rst, code};
            checks = checks + 1;
            if ($isunknown(got)) fail({what, " (X or Z)"}, got, want);
            else if (got !== want) fail(what, got, want);
        end
    endtask

    // every output at both clock edges
    always @(clk) begin
        if (clk === 1'b1 && rst_n === 1'b1) edge_n = edge_n + 1;
        #2;
        if (checking) begin
            check(clk ? "after rising edge" : "after falling edge", expected(edge_n, answer));
            if (clk && rst_n === 1'b1) begin
                if (strobe) strobes = strobes + 1;
                if (!int_rst) low_periods = low_periods + 1;
                if (chop) chop_periods = chop_periods + 1;
            end
        end
    end

    // assert rst_n off a clock edge and check that the outputs go to the reset values at once
    task automatic reset_now(input real after_edge);
        begin
            @(posedge clk);
            #(after_edge) rst_n = 1'b0;
            #1 check("asynchronous reset", {4'b0001, 5'd16});
        end
    endtask

    task automatic set_target(input integer target);
        begin
            process_factor = process_for(target);
            answer = answer_of(process_factor);
            if (answer != (target < 0 ? 0 : target > 31 ? 31 : target)) begin
                failures = failures + 1;
                $display("FAIL model: process factor %.4f gives answer %0d for target %0d", process_factor, answer, target);
            end
        end
    endtask

    // release rst_n off a clock edge, run a whole search and hold for some clocks
    task automatic search(input integer target, input real after_edge, input integer hold);
        begin
            set_target(target);
            @(posedge clk);
            #(after_edge) rst_n = 1'b1;
            repeat (DONE_EDGE) @(posedge clk);
            #3;
            checks = checks + 3;
            if (done_edge !== DONE_EDGE) begin
                failures = failures + 1;
                $display("FAIL answer %0d: done rose at edge %0d, want %0d", answer, done_edge, DONE_EDGE);
            end
            if (code !== answer[4:0]) begin
                failures = failures + 1;
                $display("FAIL answer %0d: final code %0d", answer, code);
            end
            if (strobes !== 5 || low_periods !== 5 * (WINDOW + 1) || chop_periods !== 5 * (WINDOW / 2 + 1)) begin
                failures = failures + 1;
                $display("FAIL answer %0d: %0d strobe periods, %0d periods with int_rst low, %0d with chop high",
                         answer, strobes, low_periods, chop_periods);
            end
            $display("search: process %.4f, answer %0d, code %0d", process_factor, answer, code);

            // the held result must ignore cmp
            scramble = 1'b1;
            repeat (hold) @(posedge clk);
            #3 scramble = 1'b0;
        end
    endtask

    integer t, k;
    integer cut[0:9];
    initial begin
        // edges at which a search is cut short: wait, first settle, first window, first strobe,
        // the edge ending it, later bits, the last strobe
        cut[0] = 1;   cut[1] = 100; cut[2] = 192; cut[3] = 196; cut[4] = 197;
        cut[5] = 212; cut[6] = 213; cut[7] = 214; cut[8] = 250; cut[9] = 301;

        repeat (3) @(posedge clk);
        reset_now(7.0);
        checking = 1'b1;
        repeat (2) @(posedge clk);

        // every answer, then both ends of the range, each search a fresh calibration after the previous one
        for (t = -1; t <= 32; t = t + 1) begin
            search(t, 3.0 + ((t + 1) * 7) % 25, 20 + t + 1);
            reset_now(5.0 + ((t + 1) * 11) % 20);
            repeat (1 + (t + 1) % 3) @(posedge clk);
        end

        // resets in the middle of a search, then a fresh search to another answer
        for (k = 0; k < 10; k = k + 1) begin
            set_target(21);
            @(posedge clk);
            #(9.0) rst_n = 1'b1;
            repeat (cut[k] - 1) @(posedge clk);
            reset_now(5.0 + k);
            repeat (2) @(posedge clk);
            search(10 - k, 12.0, 5);
            reset_now(8.0);
        end

        // a reset pulse shorter than a clock period
        search(27, 4.0, 3);
        @(posedge clk);
        #(6.0) rst_n = 1'b0;
        #1 check("short reset", {4'b0001, 5'd16});
        #(10.0) rst_n = 1'b1;
        repeat (DONE_EDGE) @(posedge clk);
        #3 check("after short reset", {4'b0101, 5'd27});
        checks = checks + 1;
        if (done_edge !== DONE_EDGE) begin
            failures = failures + 1;
            $display("FAIL short reset: done rose at edge %0d", done_edge);
        end

        checking = 1'b0;
        $display("logic_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #(20_000_000);
        $display("logic_tb: timeout");
        $display("logic_tb: %0d checks, %0d failures", checks, failures + 1);
        $finish;
    end
endmodule
