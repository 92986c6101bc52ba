// d_cosim wrapper of sar: one input and one output vector (vlnggen reorders separate ports).
// Bit order (element 0 of each d_cosim port list is the MSB): din = {cmp, rst_n, clk}, dout = {chop, done, strobe, int_rst, code[4:0]}
module sar_cosim (
    input  wire [2:0] din,
    output wire [8:0] dout
);
    wire [4:0] code;
    wire       int_rst, strobe, chop, done;

    sar u_sar (
        .clk(din[0]),
        .rst_n(din[1]),
        .cmp(din[2]),
        .code(code),
        .int_rst(int_rst),
        .strobe(strobe),
        .chop(chop),
        .done(done)
    );

    assign dout = {chop, done, strobe, int_rst, code};
endmodule
