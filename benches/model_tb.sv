// Runs the Caurex model over an input list for each parameter set of a file.

`timescale 1ps / 1fs

module model_tb;

    real         vin = 0.6;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] therm;
    logic        dclk;
    logic [3:0]  code;

    caurex_model dut (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .dclk  (dclk),
        .code  (code)
    );

    // CLOCK
    // half period in ps from +half_ps, 3125 for 160 MS/s
    int half_ps = 3125;
    always #(half_ps) clk = ~clk;

    // STIMULUS
    // +params names a file of records 'decision t_1mv tau seed', 'slice k tap offset noise low high'
    // and 'convert'; each convert runs the inputs of +inputs and writes one line of hex codes to +codes
    string params_path, inputs_path, codes_path;
    real   inputs[$];
    int    params_file, inputs_file, codes_file;

    task automatic convert();
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        foreach (inputs[i]) begin
            vin = inputs[i];
            @(posedge clk);
            @(negedge clk);
            #1;
            $fwrite(codes_file, "%h", code);
        end
        $fwrite(codes_file, "\n");
    endtask

    initial begin
        string keyword;
        int    count, k, seed;
        real   value, a, b, c, d, e;

        void'($value$plusargs("half_ps=%d", half_ps));
        if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("inputs=%s", inputs_path)
            || !$value$plusargs("codes=%s", codes_path)) begin
            $display("model_tb: +params, +inputs and +codes are needed");
            $fatal(1);
        end

        inputs_file = $fopen(inputs_path, "r");
        params_file = $fopen(params_path, "r");
        codes_file = $fopen(codes_path, "w");
        if (inputs_file == 0 || params_file == 0 || codes_file == 0) begin
            $display("model_tb: cannot open %s, %s or %s", inputs_path, params_path, codes_path);
            $fatal(1);
        end

        // INPUTS
        while ($fscanf(inputs_file, "%f", value) == 1)
            inputs.push_back(value);
        if (!$feof(inputs_file) || inputs.size() == 0) begin
            $display("model_tb: %s is not a list of volts", inputs_path);
            $fatal(1);
        end

        // PARAMETER SETS
        forever begin
            count = $fscanf(params_file, "%s", keyword);
            if (count != 1)
                break;
            if (keyword == "decision") begin
                if ($fscanf(params_file, "%f %f %d", a, b, seed) != 3) begin
                    $display("model_tb: bad decision record");
                    $fatal(1);
                end
                dut.set_decision(a, b, seed);
            end else if (keyword == "slice") begin
                if ($fscanf(params_file, "%d %f %f %f %f %f", k, a, b, c, d, e) != 6 || k < 1 || k > 15) begin
                    $display("model_tb: bad slice record");
                    $fatal(1);
                end
                dut.set_slice(k, a, b, c, d, e);
            end else if (keyword == "convert") begin
                convert();
            end else begin
                $display("model_tb: unknown record %s", keyword);
                $fatal(1);
            end
        end
        $fclose(codes_file);
        $display("model_tb: done");
        $finish;
    end

endmodule
