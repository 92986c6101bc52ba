// chop stays high through the strobe and falls with int_rst, so the replica's swap never moves
// while the comparator decides

module sar (
    input  logic       clk,      // 32 MHz bench clock
    input  logic       rst_n,    // active-low reset, asserted at once and released on clk; a search follows
    input  logic       pd,       // power-down, taken on clk like rst_n
    input  logic       cmp,      // StrongARM decision, read at the edge that ends strobe
    output logic [4:0] code,     // trim code, MSB first search
    output logic       int_rst,  // replica integrator reset (high = reset)
    output logic       strobe,   // comparator clock, one period high
    output logic       chop,     // replica chopper, second half of the window
    output logic       done      // search finished, code final
);

    // state encoding: the low three bits are the outputs {done, strobe, int_rst} themselves
    typedef enum logic [4:0] {
        S_WAIT   = 5'b01001,  // start-up wait, int_rst high
        S_SETTLE = 5'b00001,  // bit under trial set, int_rst high
        S_INTEG  = 5'b00000,  // integration window
        S_STROBE = 5'b00010,  // comparator strobe
        S_FINAL  = 5'b10001,  // code final, done waits for the pd synchroniser
        S_DONE   = 5'b00101   // result held
    } state_t;

    localparam logic [7:0] WAIT_LAST   = 8'd191;  // 192 periods of waiting
    localparam logic [7:0] SETTLE_LAST = 8'd4;    // 5 periods with int_rst high
    localparam logic [7:0] INTEG_LAST  = 8'd15;   // 16 periods with int_rst low
    localparam logic [7:0] CHOP_FIRST  = 8'd7;    // chop rises after 8 periods of the window
    localparam logic [7:0] FINAL_LAST  = 8'd1;    // 2 periods from the last decision to done

    // synchronisers
    // rst_n clears both chains at once and the search flops with them; the search runs from the
    // third rising edge after rst_n rises. pd's chain is cleared too, so no flop is unknown after a reset.
    logic [1:0] rst_sync;
    logic [1:0] pd_sync;
    logic       run_n;  // search reset, released on clk
    logic       sleep;  // pd, on clk

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_sync <= 2'b00;
            pd_sync  <= 2'b00;
        end else begin
            rst_sync <= {rst_sync[0], 1'b1};
            pd_sync  <= {pd_sync[0], pd};
        end
    end

    assign run_n = rst_sync[1];
    assign sleep = pd_sync[1];

    state_t     state;
    logic [7:0] count;  // periods spent in the present state, less one
    logic [2:0] bit_n;  // index of the bit under trial

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= S_WAIT;
            count <= 8'd0;
            bit_n <= 3'd4;
            code  <= 5'd16;
            chop  <= 1'b0;
        end else begin
            case (state)
                S_WAIT: begin
                    if (count == WAIT_LAST) begin
                        state <= S_SETTLE;  // this edge "sets" bit 4 (already set at reset)
                        count <= 8'd0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end
                S_SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state <= S_INTEG;
                        count <= 8'd0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end
                S_INTEG: begin
                    if (count == CHOP_FIRST) chop <= 1'b1;
                    if (count == INTEG_LAST) begin
                        state <= S_STROBE;
                        count <= 8'd0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end
                S_STROBE: begin
                    count <= 8'd0;
                    chop  <= 1'b0;
                    if (bit_n == 3'd0) begin
                        state   <= S_FINAL;
                        code[0] <= code[0] & ~cmp;
                    end else begin
                        state <= S_SETTLE;
                        bit_n <= bit_n - 3'd1;
                        // clear the bit under trial if cmp, set the next one
                        code  <= (code & ~({4'd0, cmp} << bit_n)) | (5'd1 << (bit_n - 3'd1));
                    end
                end
                S_FINAL: begin
                    // pd seen in these two periods rose before the last decision was taken, while the
                    // replica may have been powering down, so it still restarts the search
                    if (count == FINAL_LAST) begin
                        state <= S_DONE;
                        count <= 8'd0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end
                S_DONE: begin
                    count <= 8'd0;
                    chop  <= 1'b0;
                end
                default: begin  // unreachable encodings: restart the search
                    state <= S_WAIT;
                    count <= 8'd0;
                    bit_n <= 3'd4;
                    code  <= 5'd16;
                    chop  <= 1'b0;
                end
            endcase

            // power-down before done overrides the step above: back to the start of the wait, so the
            // search restarts on a settled replica once pd falls. After done, pd leaves the result alone.
            if (sleep && state != S_DONE) begin
                state <= S_WAIT;
                count <= 8'd0;
                bit_n <= 3'd4;
                code  <= 5'd16;
                chop  <= 1'b0;
            end
        end
    end

    assign int_rst = state[0];
    assign strobe  = state[1];
    assign done    = state[2];

endmodule
