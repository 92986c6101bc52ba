// one input and one output vector, because vlnggen reorders separate ports
// element 0 of each d_cosim port list is the msb, so asar lists [pd cmp rst_n clk]
module sar_cosim (
    input  wire [3:0] din,
    output wire [8:0] dout
);
    wire [4:0] code;
    wire       int_rst, strobe, chop, done;

    sar u_sar (
        .clk(din[0]),
        .rst_n(din[1]),
        .pd(din[3]),
        .cmp(din[2]),
        .code(code),
        .int_rst(int_rst),
        .strobe(strobe),
        .chop(chop),
        .done(done)
    );

    assign dout = {chop, done, strobe, int_rst, code};
endmodule
