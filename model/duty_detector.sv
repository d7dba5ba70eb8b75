// Behavioural duty detector for the logic's co-simulation
`timescale 1ns / 1ps

module duty_detector #(
    parameter real GAIN   = 2.98e-3,
    parameter real TRIP0  = 0.0,
    parameter real TRIP1  = 0.0,
    parameter real ERROR0 = 0.0,
    parameter real ERROR1 = 0.0,
    parameter real ERROR2 = 0.0,
    parameter real ERROR3 = 0.0,
    parameter real ERROR4 = 0.0,
    parameter real ERROR5 = 0.0,
    parameter real ERROR6 = 0.0,
    parameter real ERROR7 = 0.0,
    parameter real ERROR8 = 0.0,
    parameter real ERROR9 = 0.0
) (
    input  logic [29:0] trim_first,
    input  logic [19:0] trim_second,
    input  logic [9:0]  control,
    output logic        dec
);
    // Filter time constant of each buffer's low-pass and of the mux, 6 mV at the comparator for 1% of duty,
    // and GAIN volts at the comparator for one trim code
    localparam real FILTER_TAU = 22.0;
    localparam real VOLTS      = 0.6;

    // control: 0 clk, 1 swap, 5:2 select, 9:6 window comparisons (low edge swap 0, swap 1, high edge swap 0, swap 1)
    logic       clk, swap;
    logic [3:0] select, window;
    logic [49:0] trims;
    assign clk    = control[0];
    assign swap   = control[1];
    assign select = control[5:2];
    assign window = control[9:6];
    assign trims  = {trim_second, trim_first};

    real errors [10];
    real mean [10];
    real node = 0.0;
    real last = 0.0;
    logic [3:0]  select_now = 4'd12;
    logic        swap_now = 1'b0;
    logic [49:0] trims_now = '0;

    initial begin
        errors = '{ERROR0, ERROR1, ERROR2, ERROR3, ERROR4, ERROR5, ERROR6, ERROR7, ERROR8, ERROR9};
        for (int k = 0; k < 10; k++) mean[k] = 0.0;
        dec = 1'b0;
    end

    // Signed trim of a buffer: magnitude t0..t3, t4 = 1 raises the duty
    function automatic int trim_value(input logic [49:0] codes, input int k);
        logic [4:0] code;
        code = codes[5*k +: 5];
        return code[4] ? int'(code[3:0]) : -int'(code[3:0]);
    endfunction

    function automatic real level(input int k);
        return VOLTS * errors[k] + GAIN * trim_value(trims_now, k);
    endfunction

    // Decay each buffer's filter and the mux filter to the present time with the inputs held since the last event
    task automatic advance;
        real dt, x, e, target, sign;
        dt = $realtime - last;
        last = $realtime;
        if (dt <= 0.0) return;
        x = dt / FILTER_TAU;
        e = $exp(-x);
        sign = swap_now ? -1.0 : 1.0;
        if (select_now < 10) begin
            target = level(select_now);
            node = sign * target + (node - sign * target) * e + sign * (mean[select_now] - target) * x * e;
        end else
            node = node * e;
        for (int k = 0; k < 10; k++) begin
            target = level(k);
            mean[k] = target + (mean[k] - target) * e;
        end
    endtask

    // Follow the select, swap and trim codes
    always @(select, swap, trims) begin
        advance();
        select_now = select;
        swap_now = swap;
        trims_now = trims;
    end

    // Decide at each rising clock edge with the trip point of the swap state; the window inputs come decided
    always @(posedge clk) begin
        logic decision;
        advance();
        if (select_now == 10)
            decision = swap_now ? window[1] : window[0];
        else if (select_now == 11)
            decision = swap_now ? window[3] : window[2];
        else
            decision = (node + (swap_now ? TRIP1 : -TRIP0)) > 0.0;
        dec <= #1 decision;
    end
endmodule
