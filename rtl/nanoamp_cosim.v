// ngspice d_cosim wrapper: one input vector {cmp, pd, rst_n, clk}, one output vector {valid, code, ctl}
module nanoamp_cosim (
    input  wire [3:0]  digital_in,
    output wire [31:0] digital_out
);

    nanoamp_seq sequencer (
        .clk   (digital_in[0]),
        .rst_n (digital_in[1]),
        .pd    (digital_in[2]),
        .cmp   (digital_in[3]),
        .ctl   (digital_out[22:0]),
        .code  (digital_out[30:23]),
        .valid (digital_out[31])
    );

endmodule
