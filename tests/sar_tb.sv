// Self-checking testbench of rtl/sar.sv (Icarus: iverilog -g2012).
// Every output is compared at every clock edge with an independent model of the sequence;
// the comparator is behavioural: it decides at strobe's rising edge, cmp = 1 exactly when the
// code is above the target, and shows the opposite answer outside its valid window, so a read
// at any other edge than the one that ends the strobe gives a wrong code.
// Last line: "sar_tb: <checks> checks, <failures> failures".
`timescale 1ns / 1ps

module sar_tb;
    localparam real HALF = 15.625;  // 32 MHz
    localparam integer WAIT = 192, PER_BIT = 22, DONE_EDGE = 302;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;  // no reset before the first one: outputs are X until then
    wire        cmp;
    wire  [4:0] code;
    wire        int_rst, strobe, chop, done;

    sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .int_rst(int_rst), .strobe(strobe), .chop(chop),
             .done(done));

    always #(HALF) clk = ~clk;

    integer failures = 0, checks = 0, printed = 0;
    integer target = 0;

    // ---- behavioural StrongARM
    logic held = 1'b0, window = 1'b0, scramble = 1'b0, noise = 1'b0;
    always @(posedge strobe) begin
        held = (code > target[4:0]);
        #1 window = 1'b1;  // decision ready 1 ns after strobe rises
    end
    always @(negedge strobe) begin
        #2 window = 1'b0;  // comparator resets 2 ns after strobe falls
    end
    always @(posedge clk) noise <= $random;
    assign cmp = scramble ? noise : window ? held : ~(code > target[4:0]);

    // ---- edge count since rst_n rose (0 while in reset) and the edge where done rose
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

    // expected {chop, done, strobe, int_rst, code} after edge n of a search for target t
    function automatic [8:0] expected(input integer n, input integer t);
        integer m, b, p, c;
        begin
            if (n < WAIT) begin
                expected = {4'b0001, 5'd16};
            end else if (n >= DONE_EDGE) begin
                expected = {4'b0101, t[4:0]};  // the largest code not above the target
            end else begin
                m = n - WAIT;
                b = 4 - m / PER_BIT;   // bit under trial
                p = m % PER_BIT;       // period within the bit
                c = ((t >> (b + 1)) << (b + 1)) | (1 << b);  // decided bits above, trial bit, zeros below
                expected = {p >= 13, 1'b0, p == PER_BIT - 1, p < 5, c[4:0]};
            end
        end
    endfunction

    task automatic fail(input [8*60-1:0] what, input [8:0] got, input [8:0] want);
        begin
            failures = failures + 1;
            if (printed < 30) begin
                $display("FAIL t=%0t edge %0d target %0d: %0s: got chop/done/strobe/int_rst/code %b/%b/%b/%b/%0d, want %b/%b/%b/%b/%0d",
                         $time, edge_n, target, what, got[8], got[7], got[6], got[5], got[4:0],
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

    always @(posedge clk) begin
        if (rst_n === 1'b1) edge_n = edge_n + 1;
        #2;
        if (checking) begin
            check("sequence", expected(edge_n, target));
            if (rst_n === 1'b1 && strobe) strobes = strobes + 1;
            if (rst_n === 1'b1 && !int_rst) low_periods = low_periods + 1;
            if (rst_n === 1'b1 && chop) chop_periods = chop_periods + 1;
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

    // release rst_n off a clock edge, run a whole search and hold for some clocks
    task automatic search(input integer t, input real after_edge, input integer hold);
        begin
            target = t;
            @(posedge clk);
            #(after_edge) rst_n = 1'b1;
            repeat (DONE_EDGE) @(posedge clk);
            #3;
            if (done_edge !== DONE_EDGE) begin
                failures = failures + 1;
                $display("FAIL target %0d: done rose at edge %0d, want %0d", t, done_edge, DONE_EDGE);
            end
            if (code !== t[4:0]) begin
                failures = failures + 1;
                $display("FAIL target %0d: final code %0d", t, code);
            end
            if (strobes !== 5 || low_periods !== 5 * 17 || chop_periods !== 5 * 9) begin
                failures = failures + 1;
                $display("FAIL target %0d: %0d strobe periods, %0d periods with int_rst low, %0d with chop high",
                         t, strobes, low_periods, chop_periods);
            end
            checks = checks + 3;
            scramble = 1'b1;  // the held result must ignore cmp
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

        // every target, each search a fresh calibration after the previous one
        for (t = 0; t < 32; t = t + 1) begin
            search(t, 3.0 + (t * 7) % 25, 20 + t);
            reset_now(5.0 + (t * 11) % 20);
            repeat (1 + t % 3) @(posedge clk);
        end

        // resets in the middle of a search, then a fresh search to another target
        for (k = 0; k < 10; k = k + 1) begin
            target = 21;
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
        $display("sar_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #(20_000_000);
        $display("sar_tb: timeout");
        $display("sar_tb: %0d checks, %0d failures", checks, failures + 1);
        $finish;
    end
endmodule
