// Behavioural loop around the logic
`timescale 1ns / 1ps

module loop_plant (
    input  logic        reference,
    input  logic [3:0]  b,
    input  logic [1:0]  m,
    input  logic        hold,
    output logic        fb,
    output logic [63:0] vctrl_bits
);
    localparam real PERIOD = 10.0;

    // Pump and filter of the architecture's loop budget
    localparam real PUMP = 140e-6;
    localparam real R1   = 3.5e3;
    localparam real C1   = 90e-12;

    // Hold ties vctrl to vcm; the pump stays 0.3 V inside the rails
    localparam real HOLD_TAU = 100.0;
    localparam real V_MIN    = 0.3;
    localparam real V_MAX    = 2.2;

    // Typical tuning table of the ring bench at tt on the schematic:
    // GHz at vctrl 0.85, 1.25 and 1.65 V for each setting b3 b2 b1 b0
    real low  [16];
    real mid  [16];
    real high [16];

    initial begin
        low  = '{2.461, 2.642, 2.813, 2.992, 3.180, 3.380, 3.588, 3.805,
                 1.705, 1.816, 1.931, 2.055, 2.189, 2.332, 2.483, 2.644};
        mid  = '{2.763, 2.936, 3.119, 3.311, 3.514, 3.725, 3.944, 4.169,
                 1.895, 2.015, 2.143, 2.280, 2.427, 2.582, 2.744, 2.914};
        high = '{3.051, 3.239, 3.436, 3.643, 3.858, 4.079, 4.306, 4.538,
                 2.095, 2.227, 2.370, 2.520, 2.679, 2.844, 3.017, 3.195};
    end

    // Case settings: a process-like scale, a frequency cap, and a divider that can stop
    real scale     = 1.0;
    real cap_ghz   = 100.0;
    bit  fb_enable = 1'b1;
    real vcm       = 1.25;

    // Loop state
    real vctrl    = 1.25;
    real filter   = 1.25;
    real error    = 0.0;
    real fb_phase = 0.0;
    real fb_skew  = 0.0087;
    real jitter   = 0.015;
    int  seed     = 7;
    int  divider;

    assign vctrl_bits = $realtobits(vctrl);
    assign divider    = (m === 2'b00) ? 24 : ((m === 2'b01) ? 28 : 32);

    // Frequency of a setting, quadratic through the three table points
    function automatic real frequency(input logic [3:0] setting, input real v);
        real f0, f1, f2, x, f;
        f0 = low[setting];
        f1 = mid[setting];
        f2 = high[setting];
        x  = v - 1.25;
        f  = scale * (f1 + (f2 - f0) / 0.8 * x + (f2 - 2.0 * f1 + f0) / 0.32 * x * x);
        if (f > cap_ghz) f = cap_ghz;
        if (f < 0.1) f = 0.1;
        return f;
    endfunction

    function automatic real clamp(input real x, input real lo, input real hi);
        return (x < lo) ? lo : ((x > hi) ? hi : x);
    endfunction

    // Control voltage at which a setting gives the target, by bisection
    function automatic real lock_voltage(input logic [3:0] setting, input real target);
        real lo, hi, v;
        lo = V_MIN;
        hi = V_MAX;
        repeat (40) begin
            v = 0.5 * (lo + hi);
            if (frequency(setting, v) < target) lo = v;
            else hi = v;
        end
        return 0.5 * (lo + hi);
    endfunction

    initial fb = 1'b0;

    always @(posedge reference) begin
        real rate, next, delay, pump;

        // Update the pump and filter from the phase error of the last cycle
        if (hold !== 1'b0) begin
            filter = vcm + (filter - vcm) * $exp(-PERIOD / HOLD_TAU);
            vctrl  = filter;
            error  = (fb_phase < 0.5) ? -fb_phase : 1.0 - fb_phase;
        end else begin
            pump   = PUMP * clamp(error, -1.0, 1.0);
            filter = clamp(filter + pump * PERIOD * 1e-9 / C1, V_MIN, V_MAX);
            vctrl  = clamp(filter + R1 * pump, V_MIN, V_MAX);
        end

        // Place the divided-clock edges of the next cycle, each late by the pump offset and a little jitter;
        // an unknown band code before reset gives the slowest setting
        rate = frequency($isunknown(b) ? 4'b1000 : b, vctrl) / divider;
        next = (fb_phase < 0.5) ? 0.5 : 1.0;
        while ((next - fb_phase) / rate < PERIOD) begin
            delay = (next - fb_phase) / rate + fb_skew + jitter * ($dist_uniform(seed, -1000, 1000) / 1000.0);
            if (delay < 0.0) delay = 0.0;
            if (fb_enable) fb <= #(delay) (next == $floor(next));
            next = next + 0.5;
        end
        fb_phase = fb_phase + rate * PERIOD;
        fb_phase = fb_phase - $floor(fb_phase);

        // The detector forgets slips beyond a cycle, as a tri-state PFD does
        error = clamp(error + 1.0 - (fb_enable ? rate * PERIOD : 0.0), -1.0, 1.0);
    end
endmodule
