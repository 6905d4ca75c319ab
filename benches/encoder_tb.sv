// Self-checking testbench of the encoder inside the Caurex model, with ideal slices.

`timescale 1ps / 1fs

module encoder_tb;

    localparam real VREFN  = 0.35;      // V
    localparam real LSB    = 0.03125;   // V
    localparam real MARGIN = 0.1e-3;    // input distance from a tap at the step edges, V
    localparam int  PERIOD = 6250;      // CLK period, ps (160 MS/s)
    localparam int  QUARTER = PERIOD / 4;

    // the whole run takes under 400 periods
    localparam int  TIMEOUT_PERIODS = 1000;

    real         vin = 0.6;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:1] therm;
    logic        dclk;
    logic [3:0]  code;

    logic [15:1] bubble_therm = '0;   // lines of the second encoder
    logic [3:0]  bubble_code;

    int checks = 0;
    int failures = 0;

    caurex_model dut (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .dclk  (dclk),
        .code  (code)
    );

    // BUBBLE ENCODER
    // the model's lines are clean with ideal taps, so bubbles go to a second encoder on the same DCLK
    encoder u_bubble (
        .therm (bubble_therm),
        .dclk  (dclk),
        .rst_n (rst_n),
        .code  (bubble_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE
    function automatic int ideal_code(input real volts);
        real steps;
        steps = $floor((volts - VREFN) / LSB);
        if (steps < 0.0)
            return 0;
        if (steps > 15.0)
            return 15;
        return int'(steps);
    endfunction

    function automatic logic [15:1] thermometer(input int level);
        logic [15:1] lines;
        for (int k = 1; k <= 15; k++)
            lines[k] = (k <= level);
        return lines;
    endfunction

    // A flipped line within two lines of the transition reads as the transition moved by one line towards
    // it, because a vote over three lines can't tell the two apart. Farther bubbles leave the code as it is.
    function automatic int bubble_reference(input int level, input int line);
        if (line == level || line == level - 1)
            return level - 1;
        if (line == level + 1 || line == level + 2)
            return level + 1;
        return level;
    endfunction

    function automatic real tap(input int k);
        return VREFN + k * LSB;
    endfunction

    // CHECKS
    task automatic fail_if(input bit wrong, input string message);
        checks++;
        if (wrong) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // sample at the next rising CLK edge, then read the code a quarter period after DCLK has registered it
    task automatic convert(input real volts);
        int want;
        vin = volts;
        want = ideal_code(volts);
        @(posedge clk);
        @(negedge clk);
        #(QUARTER);
        fail_if(code !== 4'(want) || therm !== thermometer(want),
                $sformatf("conversion vin %.5f V: code %0d therm %b, expected code %0d", volts, code, therm, want));
    endtask

    task automatic expect_reset(input string when);
        fail_if(code !== 4'd0 || bubble_code !== 4'd0,
                $sformatf("reset %s: code %0d, bubble encoder %0d, expected 0", when, code, bubble_code));
    endtask

    // WATCHDOG
    initial begin
        #(PERIOD * TIMEOUT_PERIODS);
        $display("encoder_tb: time-out after %0d periods, failures line not reached", TIMEOUT_PERIODS);
        $fatal(1);
    end

    // STIMULUS
    initial begin
        int want;

        // ideal slices and latches
        for (int k = 1; k <= 15; k++)
            dut.set_slice(k, tap(k), 0.0, 0.0, 0.0, 0.0);
        dut.set_decision(0.0, 0.0, 1);

        // RESET AT START
        // the registers start from random values, and the falling rst_n edge must clear them at once
        bubble_therm = thermometer(12);
        vin = VREFN + 9.5 * LSB;
        #(QUARTER);
        rst_n = 1'b0;
        #1;
        expect_reset("at assertion");
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge clk);
            #(QUARTER);
            expect_reset($sformatf("held, cycle %0d", cycle));
        end

        // release with CLK high, after the sample and before DCLK rises
        @(posedge clk);
        #(QUARTER / 2);
        rst_n = 1'b1;
        #(QUARTER);
        expect_reset("released, before the first DCLK edge");
        @(negedge clk);
        #(QUARTER);
        fail_if(code !== 4'd9 || bubble_code !== 4'd12,
                $sformatf("first code after release: code %0d, bubble encoder %0d, expected 9 and 12", code, bubble_code));

        // CODES
        // the middle of every code, then both sides of every tap, then beyond both references
        for (int level = 0; level <= 15; level++)
            convert(VREFN + (level + 0.5) * LSB);
        for (int k = 15; k >= 1; k--) begin
            convert(tap(k) + MARGIN);
            convert(tap(k) - MARGIN);
        end
        for (int k = 1; k <= 15; k++) begin
            convert(tap(k) - MARGIN);
            convert(tap(k) + MARGIN);
        end
        convert(VREFN - 0.05);
        convert(VREFN + 16 * LSB + 0.05);
        convert(VREFN - 0.05);

        // BUBBLES
        // every clean level with each line flipped in turn, set just after DCLK and read after the next
        for (int level = 0; level <= 15; level++) begin
            for (int line = 1; line <= 15; line++) begin
                logic [15:1] lines;
                lines = thermometer(level);
                lines[line] = ~lines[line];
                bubble_therm = lines;
                want = bubble_reference(level, line);
                @(negedge clk);
                #(QUARTER);
                fail_if(bubble_code !== 4'(want),
                        $sformatf("bubble at line %0d on level %0d (therm %b): code %0d, expected %0d",
                                  line, level, lines, bubble_code, want));
            end
        end

        // RESET MID-STREAM
        // asserted with CLK low, between two DCLK edges, so only the asynchronous path can clear the code
        bubble_therm = thermometer(6);
        convert(VREFN + 13.5 * LSB);
        fail_if(code !== 4'd13 || bubble_code !== 4'd6,
                $sformatf("before mid-stream reset: code %0d, bubble encoder %0d, expected 13 and 6", code, bubble_code));
        #(QUARTER / 2);
        rst_n = 1'b0;
        #1;
        expect_reset("mid-stream, 1 ps after assertion");
        vin = VREFN + 4.5 * LSB;
        for (int cycle = 0; cycle < 3; cycle++) begin
            @(negedge clk);
            #(QUARTER);
            expect_reset($sformatf("mid-stream, held, cycle %0d", cycle));
        end

        // release with CLK low, just after DCLK rose, so the code waits almost a period
        @(negedge clk);
        #(QUARTER / 2);
        rst_n = 1'b1;
        vin = VREFN + 2.5 * LSB;
        @(posedge clk);
        #(QUARTER);
        expect_reset("released mid-stream, before the first DCLK edge");
        @(negedge clk);
        #(QUARTER);
        fail_if(code !== 4'd2 || bubble_code !== 4'd6,
                $sformatf("first code after mid-stream release: code %0d, bubble encoder %0d, expected 2 and 6",
                          code, bubble_code));
        convert(VREFN + 11.5 * LSB);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
