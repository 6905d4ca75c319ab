// Thermometer-to-binary encoder of the Caurex 4-bit flash ADC.
//
// therm[k] is high when VIN is above threshold k (k = 1 .. 15). The code is
// formed in three combinational steps and registered on the rising edge of
// dclk:
//   1. bubble correction: each line k is replaced by the majority of lines
//      k-1, k and k+1, with line 0 taken as 1 and line 16 as 0;
//   2. the one-hot transition: line k is 1 below and line k+1 is 0 above;
//   3. binary: code bit b is the OR of the one-hot lines whose index has bit b set.
// An all-zero input gives code 0 and an all-ones input gives code 15.
// rst_n clears the code asynchronously.

module encoder (
    input  logic [15:1] therm,
    input  logic        dclk,
    input  logic        rst_n,
    output logic [3:0]  code
);

    logic [16:0] ext;      // therm with the fixed ends ext[0] = 1 and ext[16] = 0
    logic [16:1] smooth;   // bubble-corrected code, smooth[16] = 0
    logic [15:1] onehot;   // onehot[k]: smooth[k] = 1 and smooth[k+1] = 0
    logic [3:0]  code_d;   // binary code ahead of the register

    assign ext = {1'b0, therm, 1'b1};

    // Majority of three neighbouring lines.
    for (genvar k = 1; k <= 15; k++) begin : g_smooth
        assign smooth[k] = (ext[k-1] & ext[k]) | (ext[k] & ext[k+1]) | (ext[k-1] & ext[k+1]);
    end
    assign smooth[16] = 1'b0;

    // Transition from 1 below to 0 above. Line 0 (code 0) sets no bit, so it
    // is left out.
    for (genvar k = 1; k <= 15; k++) begin : g_onehot
        assign onehot[k] = smooth[k] & ~smooth[k+1];
    end

    // Binary by OR of the one-hot lines.
    always_comb begin
        code_d = 4'd0;
        for (int k = 1; k <= 15; k++) begin
            if (onehot[k]) begin
                code_d = code_d | 4'(k);
            end
        end
    end

    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 4'd0;
        end else begin
            code <= code_d;
        end
    end

endmodule
