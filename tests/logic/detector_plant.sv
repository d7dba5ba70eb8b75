// Behavioural duty detector
`timescale 1ns / 1ps

module detector_plant (
    input  logic        clk,
    input  logic [3:0]  s,
    input  logic        swap,
    input  logic [49:0] t,
    input  logic [63:0] vctrl_bits,
    output logic        dec
);
    // Filter and tap time constants of the detector's guide
    localparam real FILTER_TAU = 22.0;
    localparam real TAP_TAU    = 800.0;

    // Tap capacitance, and the mux charge that the detector bench measured (15.3 fC at 0.35 V)
    localparam real TAP_CAP = 4.0e-12;
    localparam real MUX_CAP = 44e-15;

    // Window edges and levels at vdda = 2.5 V
    localparam real LOW_EDGE    = 0.95;
    localparam real HIGH_EDGE   = 1.55;
    localparam real PARK_LEVEL  = 1.25;
    localparam real PHASE_LEVEL = 2.35;
    localparam real PARK_TIME   = 160.0;

    // Case settings: duty error of each buffer at code 0 (50.10% in the buffer bench at tt), the mean trim
    // step of that bench, the trip points in each swap state of the detector bench at tt (schematic),
    // and an assumed comparator noise
    real duty_error [10];
    real step   = 0.00388;
    real trip0  = -0.12e-3;
    real trip1  = -0.06e-3;
    real noise  = 0.05e-3;
    int  seed   = 11;

    // Detector state
    real mean [10];
    real node  = 0.0;
    real tap   = 1.25;
    real last  = 0.0;
    real parked_at = 0.0;
    logic [3:0]  code_now = 4'd12;
    logic        swap_now = 1'b0;
    logic [49:0] trim_now = '0;
    int violations = 0;
    int decisions  = 0;

    initial begin
        for (int k = 0; k < 10; k++) begin
            duty_error[k] = 0.001;
            mean[k] = 0.0;
        end
        dec = 1'b0;
    end

    // Signed trim value of a buffer: magnitude t0..t3, t4 = 1 raises the duty
    function automatic int trim_value(input logic [49:0] codes, input int k);
        logic [4:0] code;
        code = codes[5*k +: 5];
        return code[4] ? int'(code[3:0]) : -int'(code[3:0]);
    endfunction

    function automatic real duty(input int k);
        return 0.5 + duty_error[k] + step * trim_value(trim_now, k);
    endfunction

    // Decay every filter to the present time with the inputs held since the last event
    task automatic advance;
        real dt, x, e, target, vctrl, sign;
        dt = $realtime - last;
        last = $realtime;
        if (dt <= 0.0) return;
        x = dt / FILTER_TAU;
        e = $exp(-x);
        sign = swap_now ? -1.0 : 1.0;
        if (code_now < 10) begin
            target = 0.6 * (duty(code_now) - 0.5);
            node = sign * target + (node - sign * target) * e + sign * (mean[code_now] - target) * x * e;
        end else if (code_now > 11)
            node = node * e;
        for (int k = 0; k < 10; k++) begin
            target = 0.6 * (duty(k) - 0.5);
            mean[k] = target + (mean[k] - target) * e;
        end
        vctrl = $bitstoreal(vctrl_bits);
        tap = vctrl + (tap - vctrl) * $exp(-dt / TAP_TAU);
    endtask

    // Follow the logic's select, swap and trim codes
    always @(s, swap, t) begin
        real level;
        advance();
        if ((s == 10 || s == 11) && !(code_now == 10 || code_now == 11)) begin
            if (code_now < 12 || $realtime - parked_at < PARK_TIME - 0.5)
                violations++;
            level = (code_now < 10) ? PHASE_LEVEL : PARK_LEVEL;
            tap = (TAP_CAP * tap + MUX_CAP * level) / (TAP_CAP + MUX_CAP);
        end
        if (s >= 12 && code_now < 12)
            parked_at = $realtime;
        code_now = s;
        swap_now = swap;
        trim_now = t;
    end

    // Decide at each rising clock edge, with the comparator's offset in each swap state
    always @(posedge clk) begin
        real signal, sign;
        logic decision;
        advance();
        sign = swap_now ? -1.0 : 1.0;
        if (code_now == 10)
            signal = sign * (tap - LOW_EDGE);
        else if (code_now == 11)
            signal = sign * (tap - HIGH_EDGE);
        else
            signal = node;
        signal = signal + noise * ($dist_normal(seed, 0, 1000) / 1000.0);
        decision = (signal + (swap_now ? trip1 : -trip0)) > 0.0;
        decisions++;
        dec <= #1 decision;
    end
endmodule
