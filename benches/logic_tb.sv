// Sequence testbench of sar around a real-valued model of the replica and the comparator (Icarus, -g2012).
// Last line: "logic_tb: <checks> checks, <failures> failures".
`timescale 1ns / 1ps

module logic_tb;
    localparam real HALF = 15.625;  // 32 MHz
    localparam integer WAIT = 192, SETTLE = 5, WINDOW = 16, PER_BIT = 22, FINAL = 302, DONE_EDGE = 304;
    localparam integer LATENCY = 2;  // flops of each synchroniser

    // replica and threshold
    localparam real VREF = 0.125;           // reference across Gr's inputs (V)
    localparam real VTH = 0.3966;           // comparator threshold (V)
    localparam real OFFSET = 0.004;         // Gr input offset, cancelled by the chopper (V)
    localparam real LSB = 0.0176 / 0.764;   // one trim step, share of the code-0 gm
    localparam real RATE_TT = 4.838e6;      // gm/C at code 0 and the typical process (1/s)
    localparam real TW = WINDOW * 2 * HALF * 1e-9;

    logic       clk = 1'b0;
    logic       running = 1'b1;
    logic       rst_n = 1'b1;  // no reset before the first one: outputs are X until then
    logic       pd = 1'b0;
    wire        cmp;
    wire  [4:0] code;
    wire        int_rst, strobe, chop, done;

    sar dut (.clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .code(code), .int_rst(int_rst), .strobe(strobe),
             .chop(chop), .done(done));

    // a stopped clock rests low
    always #(HALF) clk = running ? ~clk : 1'b0;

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

    // StrongARM and SR latch: samples at strobe's rising edge, decides 1 ns later, holds until the next strobe.
    // While powered down, and in the hold after done, cmp moves at random.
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

    // expected {chop, done, strobe, int_rst, code} after edge n of a search that ends at code t
    function automatic [8:0] expected(input integer n, input integer t);
        integer m, b, p, c;
        begin
            if (n < WAIT) begin
                expected = {4'b0001, 5'd16};
            end else if (n >= DONE_EDGE) begin
                expected = {4'b0101, t[4:0]};
            end else if (n >= FINAL) begin
                expected = {4'b0001, t[4:0]};
            end else begin
                m = n - WAIT;
                b = 4 - m / PER_BIT;   // bit under trial
                p = m % PER_BIT;       // period within the bit
                c = ((t >> (b + 1)) << (b + 1)) | (1 << b);  // decided bits above, trial bit, zeros below
                expected = {p >= SETTLE + WINDOW / 2, 1'b0, p == PER_BIT - 1, p < SETTLE, c[4:0]};
            end
        end
    endfunction

    // both synchronisers and the search count, stepped at each rising edge with the levels just before it.
    // search_n counts the edges the search has run; pd seen before done holds it at 0.
    logic   rst_1 = 1'b0, rst_2 = 1'b0, pd_1 = 1'b0, pd_2 = 1'b0;
    integer search_n = 0;

    // edges since rst_n rose or pd fell, whichever is later; edge of done's rise since then; counts of the
    // present search
    integer edge_n = 0, done_edge = -1, done_falls = 0, windows = 0, strobes = 0, low_periods = 0, chop_periods = 0;
    logic   checking = 1'b0;

    // pd raised before the last decision leaves the decisions up to the restart to the unpowered comparator
    logic   spoiled = 1'b0;

    task automatic restart_counts();
        begin
            strobes = 0;
            low_periods = 0;
            chop_periods = 0;
        end
    endtask

    always @(negedge rst_n) begin
        {rst_1, rst_2, pd_1, pd_2} = 4'b0000;
        search_n = 0;
        edge_n = 0;
        done_edge = -1;
        spoiled = 1'b0;
        restart_counts();
    end
    always @(posedge pd) if (search_n < FINAL) spoiled = 1'b1;
    always @(negedge pd) begin
        edge_n = 0;
        done_edge = -1;
        windows = 0;
    end
    always @(posedge done) done_edge = edge_n;
    always @(negedge done) if (checking && rst_n === 1'b1) done_falls = done_falls + 1;
    always @(negedge int_rst) windows = windows + 1;

    task automatic fail(input [8*60-1:0] what, input [8:0] got, input [8:0] want);
        begin
            failures = failures + 1;
            if (printed < 30) begin
                $display("FAIL t=%0t search edge %0d answer %0d: %0s: got chop/done/strobe/int_rst/code %b/%b/%b/%b/%0d, want %b/%b/%b/%b/%0d",
                         $time, search_n, answer, what, got[8], got[7], got[6], got[5], got[4:0],
                         want[8], want[7], want[6], want[5], want[4:0]);
                printed = printed + 1;
            end
        end
    endtask

    task automatic check(input [8*60-1:0] what, input [8:0] want);
        logic [8:0] got;
        begin
            got = {chop, done, strobe, int_rst, code};
            if (spoiled && !$isunknown(code)) want[4:0] = code;
            checks = checks + 1;
            if ($isunknown(got)) fail({what, " (X or Z)"}, got, want);
            else if (got !== want) fail(what, got, want);
        end
    endtask

    task automatic expect_that(input logic ok, input [8*80-1:0] what);
        begin
            checks = checks + 1;
            if (!ok) begin
                failures = failures + 1;
                $display("FAIL t=%0t answer %0d: %0s", $time, answer, what);
            end
        end
    endtask

    // every output at both clock edges
    always @(clk) begin
        if (clk === 1'b1 && rst_n === 1'b1) begin
            edge_n = edge_n + 1;
            if (rst_2) begin
                if (pd_2 && search_n < DONE_EDGE) begin
                    search_n = 0;
                    spoiled = 1'b0;
                    restart_counts();
                end else begin
                    search_n = search_n + 1;
                end
            end
            rst_2 = rst_1;
            rst_1 = 1'b1;
            pd_2 = pd_1;
            pd_1 = pd;
        end
        #2;
        if (checking) begin
            check(clk ? "after rising edge" : "after falling edge", expected(search_n, answer));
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

    // a search that has just run to its end from rst_n's rise or pd's fall
    task automatic check_search(input [8*40-1:0] what);
        begin
            expect_that(done_edge === DONE_EDGE + LATENCY, {what, ": done rose at the right edge"});
            if (done_edge !== DONE_EDGE + LATENCY)
                $display("  done rose at edge %0d, want %0d", done_edge, DONE_EDGE + LATENCY);
            expect_that(code === answer[4:0], {what, ": final code"});
            expect_that(strobes === 5 && low_periods === 5 * (WINDOW + 1) && chop_periods === 5 * (WINDOW / 2 + 1),
                        {what, ": strobe, window and chop periods"});
            if (strobes !== 5 || low_periods !== 5 * (WINDOW + 1) || chop_periods !== 5 * (WINDOW / 2 + 1))
                $display("  %0d strobe periods, %0d periods with int_rst low, %0d with chop high",
                         strobes, low_periods, chop_periods);
        end
    endtask

    // release rst_n off a clock edge, run a whole search and hold for some clocks
    task automatic search(input integer target, input real after_edge, input integer hold);
        begin
            set_target(target);
            @(posedge clk);
            #(after_edge) rst_n = 1'b1;
            repeat (DONE_EDGE + LATENCY) @(posedge clk);
            #3 check_search("search");
            $display("search: process %.4f, answer %0d, code %0d", process_factor, answer, code);

            // the held result must ignore cmp
            scramble = 1'b1;
            repeat (hold) @(posedge clk);
            #3 scramble = 1'b0;
        end
    endtask

    // stop the clock low for a while, checking the outputs
    task automatic stop_clock(input real length);
        begin
            @(negedge clk) running = 1'b0;
            #(length / 2) check("clock stopped", expected(search_n, answer));
            #(length / 2) check("clock stopped", expected(search_n, answer));
            running = 1'b1;
        end
    endtask

    // release rst_n, raise pd `phase` after the rising edge `rise_edge` edges later, hold it over `hold` edges
    // and drop it, then run on. pd seen before done restarts the search once pd falls, with the same latency
    // as rst_n; pd seen after done leaves code and done alone.
    task automatic pd_cut(input integer rise_edge, input real phase, input integer hold, input integer target,
                          input logic stop);
        logic kept;
        begin
            set_target(target);
            @(posedge clk);
            #(7.0) rst_n = 1'b1;
            if (rise_edge > 0) repeat (rise_edge) @(posedge clk);
            #(phase);
            // pd is seen at edge rise_edge + LATENCY + 1, when the search has run rise_edge edges
            kept = rise_edge >= DONE_EDGE;
            pd = 1'b1;
            scramble = 1'b1;
            repeat (hold) @(posedge clk);
            if (stop) stop_clock(900.0);
            #(phase) pd = 1'b0;
            #1 scramble = 1'b0;
            if (kept) begin
                repeat (40) @(posedge clk);
                #3;
                expect_that(done === 1'b1 && done_falls == 0 && windows == 0, "pd after done: done held, no new search");
                expect_that(code === answer[4:0], "pd after done: code held");
            end else begin
                repeat (DONE_EDGE + LATENCY) @(posedge clk);
                #3 check_search("search after pd");
            end
            $display("pd: from edge %0d for %0d edges%0s, %0s, answer %0d, code %0d", rise_edge, hold,
                     stop ? " with the clock stopped" : "", kept ? "kept" : "restarted", answer, code);
            reset_now(4.0 + phase / 3);
            done_falls = 0;
            repeat (2) @(posedge clk);
        end
    endtask

    integer t, k;
    integer cut[0:13];
    integer pd_edge[0:38];
    real    phase[0:6];
    initial begin
        // search edges at which a search is cut short: wait, first settle, first window, first strobe,
        // the edge ending it, later bits, the last strobe and both final periods
        cut[0] = 1;   cut[1] = 100; cut[2] = 192; cut[3] = 196; cut[4] = 197;
        cut[5] = 212; cut[6] = 213; cut[7] = 214; cut[8] = 250; cut[9] = 301;
        cut[10] = 302; cut[11] = 303; cut[12] = 0; cut[13] = -1;

        // rising edges after rst_n's release at which pd rises: synchroniser, wait, settle, window (chop
        // rises after search edge 205), strobe, later bits, the last strobe, the final periods and done
        pd_edge = '{0, 1, 2, 3, 52, 192, 193,
                    194, 196, 198,
                    199, 202, 206, 207, 212, 214,
                    215, 216, 222, 230, 237,
                    259, 270, 281, 290, 297,
                    300, 301, 302, 303,
                    304, 305,
                    306, 307, 308, 330, 402,
                    150, 250};
        phase = '{1.0, 4.5, 9.0, 15.0, 16.5, 22.0, 30.0};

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

        // resets in the middle of a search, then a fresh search to another answer; the last two fall
        // in the synchroniser's two periods
        for (k = 0; k < 14; k = k + 1) begin
            set_target(21);
            @(posedge clk);
            #(9.0) rst_n = 1'b1;
            repeat (cut[k] + LATENCY - 1) @(posedge clk);
            reset_now(5.0 + k);
            repeat (2) @(posedge clk);
            search(13 - k, 12.0, 5);
            reset_now(8.0);
        end

        // pd in every state, each followed by the rest of the search or the held result
        for (k = 0; k < 39; k = k + 1)
            pd_cut(pd_edge[k], phase[k % 7], 1 + (k * 13) % 40, (k * 11 + 5) % 32, k % 5 == 4 || pd_edge[k] > 303);

        // rst_n pulsed while pd holds a search at the start of its wait, and a new answer after pd falls
        set_target(9);
        @(posedge clk);
        #(5.0) rst_n = 1'b1;
        repeat (240) @(posedge clk);
        #(3.0) pd = 1'b1;
        repeat (10) @(posedge clk);
        #(6.0) rst_n = 1'b0;
        #1 check("reset while pd is high", {4'b0001, 5'd16});
        set_target(24);
        repeat (2) @(posedge clk);
        #(11.0) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #(8.0) pd = 1'b0;
        repeat (DONE_EDGE + LATENCY) @(posedge clk);
        #3 check_search("rst_n pulsed in pd before done");
        $display("pd with rst_n before done: answer %0d, code %0d", answer, code);

        // after done: pd high, the clock stopped, rst_n pulsed, the clock back; the search waits for pd
        repeat (5) @(posedge clk);
        #(4.0) pd = 1'b1;
        repeat (6) @(posedge clk);
        @(negedge clk) running = 1'b0;
        #(200.0) rst_n = 1'b0;
        #1 check("reset with the clock stopped", {4'b0001, 5'd16});
        set_target(3);
        #(300.0) rst_n = 1'b1;
        #(400.0) check("released with the clock stopped", {4'b0001, 5'd16});
        running = 1'b1;
        repeat (30) @(posedge clk);
        #(2.5) pd = 1'b0;
        repeat (DONE_EDGE + LATENCY) @(posedge clk);
        #3 check_search("rst_n pulsed in pd after done");
        $display("pd with rst_n after done: answer %0d, code %0d", answer, code);
        reset_now(9.0);

        // pd raised while rst_n is low, released in pd, pd falling one edge later
        set_target(30);
        @(posedge clk);
        #(3.0) pd = 1'b1;
        @(posedge clk);
        #(10.0) rst_n = 1'b1;
        @(posedge clk);
        #(20.0) pd = 1'b0;
        repeat (DONE_EDGE + LATENCY) @(posedge clk);
        #3 check_search("released in pd");
        $display("released in pd: answer %0d, code %0d", answer, code);
        reset_now(6.0);

        // a pd pulse between two edges is never seen; one over a single edge restarts the search
        set_target(17);
        @(posedge clk);
        #(5.0) rst_n = 1'b1;
        repeat (230) @(posedge clk);
        #(3.0) pd = 1'b1;
        #(20.0) pd = 1'b0;
        repeat (DONE_EDGE + LATENCY - 230) @(posedge clk);
        #3 expect_that(done === 1'b1 && code === answer[4:0] && done_edge == DONE_EDGE + LATENCY - 230,
                       "pd pulse between edges left the search running");
        reset_now(4.0);
        @(posedge clk);
        #(5.0) rst_n = 1'b1;
        repeat (230) @(posedge clk);
        #(20.0) pd = 1'b1;
        #(20.0) pd = 1'b0;
        repeat (DONE_EDGE + LATENCY) @(posedge clk);
        #3 check_search("pd pulse over one edge");
        reset_now(4.0);

        // a reset pulse shorter than a clock period
        search(27, 4.0, 3);
        @(posedge clk);
        #(6.0) rst_n = 1'b0;
        #1 check("short reset", {4'b0001, 5'd16});
        #(10.0) rst_n = 1'b1;
        repeat (DONE_EDGE + LATENCY) @(posedge clk);
        #3 check("after short reset", {4'b0101, 5'd27});
        expect_that(done_edge === DONE_EDGE + LATENCY, "short reset: done rose at the right edge");

        checking = 1'b0;
        $display("logic_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #(30_000_000);
        $display("logic_tb: timeout");
        $display("logic_tb: %0d checks, %0d failures", checks, failures + 1);
        $finish;
    end
endmodule
