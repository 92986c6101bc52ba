// Reset test of sar (Icarus, -g2012).
// Last line: "logic_reset_tb: <checks> checks, <failures> failures, <unknowns> unknowns".
`timescale 1ns / 1ps

module logic_reset_tb;
    localparam real HALF = 15.625;  // 32 MHz
    localparam integer UNITS = 6;
    localparam logic [8:0] RESET_VALUE = {4'b0001, 5'd16};  // {chop, done, strobe, int_rst, code}
    localparam integer LATENCY = 2;  // flops of each synchroniser

    logic clk = 1'b0;
    always #(HALF) clk = ~clk;

    // cmp changes between edges and is never unknown
    logic cmp = 1'b0;
    integer seed = 7;
    always @(negedge clk) cmp <= $random(seed);

    // units: 0 rst_n unknown at power-up, asserted at 1 ns; 1 rst_n high at power-up, asserted at 9 ns;
    // 2 asserted at the first clock edge; 3 asserted in every state; 4 released at every phase of the
    // clock, each release followed by a whole search; 5 pd high from power-up
    logic [UNITS-1:0] rst_n = {{(UNITS - 1){1'b1}}, 1'bx};
    logic [UNITS-1:0] pd = {1'b1, {(UNITS - 1){1'b0}}};
    logic [UNITS-1:0] seen = '0;  // unit has had its first reset
    logic             cmp_search = 1'b0;
    wire  [8:0]       outs[0:UNITS-1];

    genvar u;
    generate
        for (u = 0; u < UNITS; u = u + 1) begin : unit
            sar dut (.clk(clk), .rst_n(rst_n[u]), .pd(pd[u]), .cmp(u == 4 ? cmp_search : cmp), .code(outs[u][4:0]),
                     .int_rst(outs[u][5]), .strobe(outs[u][6]), .chop(outs[u][8]), .done(outs[u][7]));
        end
    endgenerate

    integer checks = 0, failures = 0, unknowns = 0, printed = 0;

    function automatic [8*8-1:0] output_name(input integer index);
        case (index)
            0: output_name = "code";
            1: output_name = "int_rst";
            2: output_name = "strobe";
            3: output_name = "chop";
            default: output_name = "done";
        endcase
    endfunction

    // one output's bits out of {chop, done, strobe, int_rst, code}
    function automatic [4:0] field(input [8:0] value, input integer index);
        case (index)
            0: field = value[4:0];
            1: field = {4'd0, value[5]};
            2: field = {4'd0, value[6]};
            3: field = {4'd0, value[8]};
            default: field = {4'd0, value[7]};
        endcase
    endfunction

    // every output of a unit; the value is compared only when `in_reset`
    task automatic sample(input integer n, input logic in_reset, input [8*40-1:0] where);
        integer index;
        logic [4:0] got, want;
        begin
            for (index = 0; index < 5; index = index + 1) begin
                got = field(outs[n], index);
                want = field(RESET_VALUE, index);
                checks = checks + 1;
                if ($isunknown(got)) begin
                    unknowns = unknowns + 1;
                    if (printed < 40) begin
                        if (index == 0)
                            $display("UNKNOWN t=%0t unit %0d %0s: code = %b", $time, n, where, got);
                        else
                            $display("UNKNOWN t=%0t unit %0d %0s: %0s = %b", $time, n, where, output_name(index), got[0]);
                        printed = printed + 1;
                    end
                end else if (in_reset && got !== want) begin
                    failures = failures + 1;
                    if (printed < 40) begin
                        $display("FAIL t=%0t unit %0d %0s: %0s = %0d, reset value %0d", $time, n, where,
                                 output_name(index), got, want);
                        printed = printed + 1;
                    end
                end
            end
        end
    endtask

    task automatic expect_that(input logic ok, input [8*100-1:0] what);
        begin
            checks = checks + 1;
            if (!ok) begin
                failures = failures + 1;
                if (printed < 40) begin
                    $display("FAIL t=%0t %0s", $time, what);
                    printed = printed + 1;
                end
            end
        end
    endtask

    task automatic assert_reset(input integer n, input [8*40-1:0] where);
        begin
            rst_n[n] = 1'b0;
            seen[n] = 1'b1;
            #1 sample(n, 1'b1, where);
        end
    endtask

    // every unit after its first reset, at each rising edge; the values too while rst_n is low
    always @(posedge clk) begin
        #2;
        for (int n = 0; n < UNITS; n = n + 1)
            if (seen[n]) sample(n, rst_n[n] === 1'b0, "at a clock edge");
    end
    always @(negedge clk) begin
        #2;
        for (int n = 0; n < UNITS; n = n + 1)
            if (seen[n] && rst_n[n] === 1'b0) sample(n, 1'b1, "held low");
    end

    // hold the reset over two rising edges, release it off an edge, and run to the end of a search
    task automatic release_and_run(input integer n, input integer run);
        begin
            repeat (2) @(posedge clk);
            #9 rst_n[n] = 1'b1;
            repeat (run) @(posedge clk);
        end
    endtask

    // power-up cases
    initial begin
        #1 assert_reset(0, "power-up, rst_n from X");
        release_and_run(0, 320);
    end
    initial begin
        #9 assert_reset(1, "power-up, before the first edge");
        release_and_run(1, 320);
    end
    initial begin
        @(posedge clk) assert_reset(2, "power-up, at the first edge");
        release_and_run(2, 320);
    end

    // pd high from power-up: the search waits for pd and then runs to done
    initial begin
        #3 assert_reset(5, "power-up, pd high");
        release_and_run(5, 40);
        #2 expect_that(outs[5] === RESET_VALUE, "unit 5: waits while pd is high");
        #5 pd[5] = 1'b0;
        repeat (304 + LATENCY - 1) @(posedge clk);
        #2 expect_that(outs[5][7] === 1'b0, "unit 5: done low one edge before the end of the search");
        @(posedge clk);
        #2 expect_that(outs[5][7] === 1'b1, "unit 5: done high at the end of the search after pd falls");
    end

    // rising edges after release at which rst_n is asserted; the search has run LATENCY fewer
    localparam integer CUTS = 32;
    integer cut_edge[0:CUTS-1] = '{0, 1,                          // synchroniser
                                   2, 3, 4, 97, 192, 193,        // wait
                                   194, 196, 198,                // settle, bit 4
                                   199, 206, 207, 212, 214,      // integrate, bit 4 (chop rises at 207)
                                   215,                          // strobe, bit 4
                                   216, 220, 228, 229, 237,      // bit 3
                                   259, 270, 281, 292,           // bits 2 and 1
                                   303,                          // last strobe
                                   304, 305,                     // final
                                   306, 307, 402};               // done
    // delay from the edge to the assertion: at the edge, 2 ps and 0.5 ns after it, mid-period, at the
    // falling edge, late, 2 ps before the next edge
    localparam integer OFFSETS = 7;
    real offset[0:OFFSETS-1] = '{0.0, 0.002, 0.5, 7.8, HALF, 24.0, 2 * HALF - 0.002};

    function automatic [8*12-1:0] state_at(input integer edges);
        integer n, p;
        begin
            n = edges - LATENCY;
            p = (n - 192) % 22;
            if (n < 0) state_at = "synchroniser";
            else if (n < 192) state_at = "wait";
            else if (n >= 304) state_at = "done";
            else if (n >= 302) state_at = "final";
            else if (p < 5) state_at = "settle";
            else if (p < 21) state_at = "integrate";
            else state_at = "strobe";
        end
    endfunction

    integer c, o;
    initial begin
        #5 assert_reset(3, "power-up");
        for (c = 0; c < CUTS; c = c + 1) begin
            for (o = 0; o < OFFSETS; o = o + 1) begin
                repeat (2) @(posedge clk);
                #9 rst_n[3] = 1'b1;
                // before the first edge after release, the assertion falls 1 to 7 ns after the release
                if (cut_edge[c] > 0) begin
                    repeat (cut_edge[c]) @(posedge clk);
                    #(offset[o]);
                end else begin
                    #(1.0 + offset[o] / 4);
                end
                assert_reset(3, {state_at(cut_edge[c]), " state"});
            end
        end
    end

    // release of unit 4 at every phase of the clock: the delay from a rising edge, within a few ps of it
    // on both sides, around the falling edge, and across the period
    localparam integer RELEASES = 26;
    real release_delay[0:RELEASES-1] = '{-0.005, -0.003, -0.002, -0.001, 0.0, 0.001, 0.002, 0.003, 0.005,
                                         HALF - 0.003, HALF - 0.001, HALF, HALF + 0.001, HALF + 0.003,
                                         0.1, 1.0, 3.9, 7.8, 11.7, 19.5, 23.4, 27.3, 30.0, 31.0,
                                         2 * HALF - 0.01, 2 * HALF - 0.1};

    // edges after release (counted from the first edge later than the release) at which the search of
    // unit 4 moves: the synchroniser's LATENCY edges come ahead of the search's own counts
    localparam integer BITS = 5;
    integer window_edge[0:BITS-1] = '{197 + LATENCY, 219 + LATENCY, 241 + LATENCY, 263 + LATENCY, 285 + LATENCY};
    integer strobe_edge[0:BITS-1] = '{213 + LATENCY, 235 + LATENCY, 257 + LATENCY, 279 + LATENCY, 301 + LATENCY};
    localparam integer DONE_EDGE = 304 + LATENCY;

    // comparator of unit 4: a trial code above the target reads 1, so the search ends at the target
    integer  target = 0;
    always @(posedge outs[4][6]) #1 cmp_search = outs[4][4:0] > target;

    // rising edges since unit 4's release, and the edges at which its outputs moved
    realtime released_at = 0.0;
    logic    tracking = 1'b0;
    integer  after = 0, windows = 0, strobes = 0, dones = 0, done_at = -1, start_errors = 0;
    integer  windows_at[0:BITS-1], strobes_at[0:BITS-1];
    logic [8:0] last = RESET_VALUE;

    always @(posedge clk) begin
        if (tracking && $realtime > released_at) after = after + 1;
        #2;
        if (tracking) begin
            // the synchroniser's periods and the first of the wait: reset values
            if (after <= LATENCY + 1 && outs[4] !== RESET_VALUE) start_errors = start_errors + 1;
            if (last[5] === 1'b1 && outs[4][5] === 1'b0) begin
                if (windows < BITS) windows_at[windows] = after;
                windows = windows + 1;
            end
            if (last[6] === 1'b0 && outs[4][6] === 1'b1) begin
                if (strobes < BITS) strobes_at[strobes] = after;
                strobes = strobes + 1;
            end
            if (last[7] === 1'b0 && outs[4][7] === 1'b1) begin
                dones = dones + 1;
                done_at = after;
            end
            last = outs[4];
        end
    end

    // one release of unit 4 and its search
    task automatic release_search(input real delay, input integer code_wanted);
        integer shift, b;
        logic   timed;
        begin
            target = code_wanted;
            if (delay < 0.0) begin
                @(posedge clk);
                #(2 * HALF + delay);
            end else begin
                @(posedge clk);
                #(delay);
            end
            rst_n[4] = 1'b1;
            released_at = $realtime;
            after = 0;
            windows = 0;
            strobes = 0;
            dones = 0;
            done_at = -1;
            start_errors = 0;
            last = outs[4];
            tracking = 1'b1;
            repeat (DONE_EDGE + 4) @(posedge clk);
            #3 tracking = 1'b0;

            // a release at the edge itself may be taken at that edge, one period early
            shift = done_at - DONE_EDGE;
            expect_that(shift == 0 || (delay == 0.0 && shift == -1),
                        "unit 4: done at the synchroniser's latency and the search's own count after release");
            timed = windows == BITS && strobes == BITS && dones == 1;
            for (b = 0; b < BITS; b = b + 1)
                if (timed && (windows_at[b] != window_edge[b] + shift || strobes_at[b] != strobe_edge[b] + shift))
                    timed = 1'b0;
            expect_that(timed, "unit 4: five windows and strobes at their edges, done once");
            expect_that(start_errors == 0, "unit 4: reset values through the synchroniser's periods");
            expect_that(outs[4][4:0] === target[4:0] && outs[4][7] === 1'b1, "unit 4: final code");
            if (done_at != DONE_EDGE || !timed || outs[4][4:0] !== target[4:0])
                $display("unit 4: release %.3f ns after an edge: windows %0d, strobes %0d, first strobe at edge %0d, done at edge %0d, code %0d for %0d",
                         delay, windows, strobes, strobes > 0 ? strobes_at[0] : -1, done_at, outs[4][4:0], target);
        end
    endtask

    integer r;
    initial begin
        #7 assert_reset(4, "power-up");
        for (r = 0; r < RELEASES; r = r + 1) begin
            repeat (2) @(posedge clk);
            release_search(release_delay[r], (r * 7 + 3) % 32);
            // assertion a few ps on either side of an edge too
            @(posedge clk);
            #(r % 3 == 0 ? 2 * HALF - 0.003 : r % 3 == 1 ? 0.003 : 9.0);
            assert_reset(4, "after a search");
        end
    end

    initial begin
        wait (c == CUTS && r == RELEASES);
        repeat (2) @(posedge clk);
        #3;
        $display("logic_reset_tb: %0d resets, %0d units", CUTS * OFFSETS + RELEASES + UNITS, UNITS);
        $display("logic_reset_tb: %0d checks, %0d failures, %0d unknowns", checks, failures, unknowns);
        $finish;
    end

    initial begin
        #(20_000_000);
        $display("logic_reset_tb: timeout");
        $display("logic_reset_tb: %0d checks, %0d failures, %0d unknowns", checks, failures + 1, unknowns);
        $finish;
    end
endmodule
