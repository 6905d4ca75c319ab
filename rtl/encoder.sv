// Thermometer-to-binary encoder with bubble correction, registered on DCLK.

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

    // BUBBLE CORRECTION
    // a line is the majority of itself and its neighbours, with line 0 held high and line 16 low
    for (genvar k = 1; k <= 15; k++) begin : g_smooth
        assign smooth[k] = (ext[k-1] & ext[k]) | (ext[k] & ext[k+1]) | (ext[k-1] & ext[k+1]);
    end
    assign smooth[16] = 1'b0;

    // ONE-HOT TRANSITION
    for (genvar k = 1; k <= 15; k++) begin : g_onehot
        assign onehot[k] = smooth[k] & ~smooth[k+1];
    end

    // BINARY
    always_comb begin
        code_d = 4'd0;
        for (int k = 1; k <= 15; k++) begin
            if (onehot[k]) begin
                code_d = code_d | 4'(k);
            end
        end
    end

    // OUTPUT REGISTER
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 4'd0;
        end else begin
            code <= code_d;
        end
    end

endmodule
