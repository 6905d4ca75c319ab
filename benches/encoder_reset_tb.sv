// Reset test of the encoder with unknown and toggling thermometer lines, for Icarus.

`timescale 1ps / 1ps

module encoder_reset_tb;

    localparam int PERIOD  = 6400;       // DCLK period, ps, a multiple of 8
    localparam int EIGHTH  = PERIOD / 8;
    localparam int TIMEOUT = PERIOD * 200;

    logic [15:1] therm;                  // X until driven
    logic        dclk = 1'b0;
    logic        rst_n;                  // X until asserted
    logic [3:0]  code;

    bit checking = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;
    int seed = 11;

    encoder dut (
        .therm (therm),
        .dclk  (dclk),
        .rst_n (rst_n),
        .code  (code)
    );

    always #(PERIOD / 2) dclk = ~dclk;

    // SAMPLING
    task automatic sample(input string when);
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(code[bit_index]))
                unknown_outputs++;
        if ($isunknown(code))
            $display("UNKNOWN code %b at %0t ps, %s", code, $time, when);
    endtask

    // every eighth of a period, 1 ps clear of the DCLK edges, and at every change of code
    initial begin
        #1;
        forever begin
            if (checking)
                sample("periodic");
            #(EIGHTH);
        end
    end

    always @(code)
        if (checking)
            sample("on change");

    // STIMULUS PATTERNS
    function automatic logic [15:1] thermometer(input int level);
        logic [15:1] lines;
        for (int k = 1; k <= 15; k++)
            lines[k] = (k <= level);
        return lines;
    endfunction

    function automatic logic [15:1] unknown_lines();
        logic [15:1] lines;
        for (int k = 1; k <= 15; k++)
            case ($unsigned($random(seed)) % 4)
                0: lines[k] = 1'b0;
                1: lines[k] = 1'b1;
                2: lines[k] = 1'bx;
                default: lines[k] = 1'bz;
            endcase
        return lines;
    endfunction

    // lines change on and between DCLK edges, so some changes race the register
    task automatic toggle(input int cycles, input bit known);
        @(posedge dclk);
        for (int step = 0; step < cycles * 4; step++) begin
            if (known)
                therm = (step % 3 == 0) ? 15'($random(seed)) : thermometer($unsigned($random(seed)) % 16);
            else
                therm = (step % 2 == 0) ? unknown_lines() : thermometer($unsigned($random(seed)) % 16);
            #(PERIOD / 4);
        end
    endtask

    // WATCHDOG
    initial begin
        #(TIMEOUT);
        $display("encoder_reset_tb: time-out, unknown_outputs line not reached");
        $fatal(1);
    end

    initial begin
        // RESET WITH UNKNOWN LINES
        #(EIGHTH);
        rst_n = 1'b0;
        checking = 1'b1;
        #(PERIOD * 4);

        // RESET WITH TOGGLING LINES
        toggle(8, 1'b0);
        toggle(4, 1'b1);

        // RELEASE
        // between DCLK edges, with known lines from then on
        therm = thermometer(7);
        #(EIGHTH);
        rst_n = 1'b1;
        toggle(8, 1'b1);

        // RESET MID-STREAM
        #(EIGHTH);
        rst_n = 1'b0;
        therm = 'x;
        #(PERIOD * 2);
        toggle(4, 1'b0);

        therm = thermometer(3);
        #(EIGHTH * 5);
        rst_n = 1'b1;
        toggle(4, 1'b1);

        checking = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
