// Real-number model of the Caurex flash converter and its encoder.

`timescale 1ps / 1fs

module caurex_model (
    input  real          vin,     // V
    input  logic         clk,
    input  logic         rst_n,
    output logic [15:1]  therm,
    output logic         dclk,
    output logic [3:0]   code
);

    // SLICE PARAMETERS
    // set by the bench from the transistor characterisation, see set_slice and set_decision
    real tap        [1:15];  // ladder tap from the ladder's operating point, V
    real offset     [1:15];  // threshold minus tap after a steady input, V
    real noise      [1:15];  // input-referred rms noise, V
    real memory_low [1:15];  // threshold shift after a sample at VREFN, V
    real memory_high[1:15];  // threshold shift after a sample at VREFP, V
    real decision_1mv;       // latch edge to THERM at 1 mV overdrive, s
    real decision_tau;       // latch regeneration time constant, s

    localparam real VREFN = 0.35;
    localparam real VREFP = 0.85;
    localparam real OVERDRIVE_REF = 1e-3;

    int unsigned state = 32'd1;  // noise generator
    real    previous = 0.6;   // input held by the previous conversion, V
    real    last_edge = -1.0;
    real    period = 0.0;     // measured CLK period, s

    task automatic set_slice(input int k, input real tap_v, input real offset_v, input real noise_v,
                             input real memory_low_v, input real memory_high_v);
        tap[k]         = tap_v;
        offset[k]      = offset_v;
        noise[k]       = noise_v;
        memory_low[k]  = memory_low_v;
        memory_high[k] = memory_high_v;
    endtask

    task automatic set_decision(input real t_1mv, input real tau, input int noise_seed);
        decision_1mv = t_1mv;
        decision_tau = tau;
        state        = (noise_seed == 0) ? 32'd1 : noise_seed;
    endtask

    // GAUSSIAN DRAW
    // Box-Muller on a 32-bit xorshift of our own, because Verilator's $random(seed) leaves its seed
    // unchanged, and so that Verilator and Icarus draw the same noise
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // MEMORY TERM
    // the residue on Cc grows with the previous sample's distance from the tap and reaches the
    // measured rail value at the rail; in between it is interpolated linearly
    function automatic real memory(input int k, input real sample);
        if (sample >= tap[k])
            return memory_high[k] * (sample - tap[k]) / (VREFP - tap[k]);
        return memory_low[k] * (tap[k] - sample) / (tap[k] - VREFN);
    endfunction

    // DECISION TIME
    // a latch regenerates exponentially from its overdrive, so the delay grows with ln(1 mV / |v|)
    function automatic real decision_time(input real overdrive);
        real size;
        size = (overdrive < 0.0) ? -overdrive : overdrive;
        if (size < 1e-12)
            size = 1e-12;
        return decision_1mv + decision_tau * $ln(OVERDRIVE_REF / size);
    endfunction

    // SLICES
    // THERM is read at the falling CLK edge, half a period after the strobe; a latch that has not
    // decided by then leaves its SR stage holding the previous decision
    always @(posedge clk) begin
        real sample, threshold, overdrive;
        if (last_edge >= 0.0)
            period = ($realtime - last_edge) * 1e-12;
        last_edge = $realtime;
        sample = vin;
        for (int k = 1; k <= 15; k++) begin
            threshold = tap[k] + offset[k] + memory(k, previous) + noise[k] * gaussian();
            overdrive = sample - threshold;
            if (period == 0.0 || decision_time(overdrive) < period / 2.0)
                therm[k] <= (overdrive > 0.0);
        end
        previous = sample;
    end

    initial therm = '0;

    assign dclk = ~clk;

    // ENCODER
    encoder u_encoder (
        .therm (therm),
        .dclk  (dclk),
        .rst_n (rst_n),
        .code  (code)
    );

endmodule
