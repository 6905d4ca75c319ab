// d_cosim wrapper of the encoder for ngspice, built into a shared library
// by ngspice's vlnggen script. vlnggen reorders the ports of the top module,
// so the wrapper has one input vector and one output vector. In the d_cosim
// node lists the first node is the most significant bit of each vector.
//   din  = {therm[15:1], dclk, rst_n}
//   dout = code[3:0]

module encoder_cosim (
    input  wire [16:0] din,
    output wire [3:0]  dout
);

    encoder u_encoder (
        .therm (din[16:2]),
        .dclk  (din[1]),
        .rst_n (din[0]),
        .code  (dout)
    );

endmodule
