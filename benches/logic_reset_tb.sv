// Reset test of sar (Icarus, -g2012).
// Last line: "logic_reset_tb: <checks> checks, <failures> failures, <unknowns> unknowns".
`timescale 1ns / 1ps

module logic_reset_tb;
    localparam real HALF = 15.625;  // 32 MHz
    localparam integer UNITS = 4;
    localparam logic [8:0] RESET_VALUE = {4'b0001, 5'd16};  // {chop, done, strobe, int_rst, code}

    logic clk = 1'b0;
    always #(HALF) clk = ~clk;

    // cmp changes between edges and is never unknown
    logic cmp = 1'b0;
    integer seed = 7;
    always @(negedge clk) cmp <= $random(seed);

    // units: 0 rst_n unknown at power-up, asserted at 1 ns; 1 rst_n high at power-up, asserted at 9 ns;
    // 2 asserted at the first clock edge; 3 the sweep over every state
    logic [UNITS-1:0] rst_n = {{(UNITS - 1){1'b1}}, 1'bx};
    logic [UNITS-1:0] seen = '0;  // unit has had its first reset
    wire  [8:0]       outs[0:UNITS-1];

    genvar u;
    generate
        for (u = 0; u < UNITS; u = u + 1) begin : unit
            sar dut (.clk(clk), .rst_n(rst_n[u]), .cmp(cmp), .code(outs[u][4:0]), .int_rst(outs[u][5]),
                     .strobe(outs[u][6]), .chop(outs[u][8]), .done(outs[u][7]));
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

    // rising edges after release at which rst_n is asserted, and the state then
    localparam integer CUTS = 28;
    integer cut_edge[0:CUTS-1] = '{0, 1, 2, 95, 190, 191,        // wait
                                   192, 194, 196,                // settle, bit 4
                                   197, 204, 205, 210, 212,      // integrate, bit 4 (chop rises at 205)
                                   213,                          // strobe, bit 4
                                   214, 218, 226, 227, 235,      // bit 3
                                   257, 268, 279, 290,           // bits 2 and 1
                                   301,                          // last strobe
                                   302, 303, 400};               // done
    // delay from the edge to the assertion: at the edge, just after it, mid-period, at the falling edge, late
    localparam integer OFFSETS = 5;
    real offset[0:OFFSETS-1] = '{0.0, 0.5, 7.8, HALF, 24.0};

    function automatic [8*10-1:0] state_at(input integer n);
        integer p;
        begin
            p = (n - 192) % 22;
            if (n < 192) state_at = "wait";
            else if (n >= 302) state_at = "done";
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
        repeat (2) @(posedge clk);
        #3;
        $display("logic_reset_tb: %0d resets, %0d units", CUTS * OFFSETS + UNITS, UNITS);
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
