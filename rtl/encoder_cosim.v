// Encoder wrapper with one input and one output vector, because vlnggen reorders ports.

module encoder_cosim (
    input  wire [16:0] din,   // {therm[15:1], dclk, rst_n}
    output wire [3:0]  dout
);

    encoder u_encoder (
        .therm (din[16:2]),
        .dclk  (din[1]),
        .rst_n (din[0]),
        .code  (dout)
    );

endmodule
