// Control logic and behavioural duty detector for d_cosim
`timescale 1ns / 1ps

module logic_detector_cosim #(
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
    input  logic [16:0] inputs,
    input  logic [3:0]  window,
    output logic [23:0] control
);
    // Run both in one Icarus simulation, because ngspice holds one vvp simulation a process;
    // inputs[2] (dec) is not used, the detector drives dec here
    logic        dec;
    logic [29:0] trim_first;
    logic [19:0] trim_second;

    pll_logic_cosim logic_core (
        .inputs({inputs[16:3], dec, inputs[1:0]}), .control, .trim_first, .trim_second
    );

    duty_detector #(
        .GAIN(GAIN), .TRIP0(TRIP0), .TRIP1(TRIP1),
        .ERROR0(ERROR0), .ERROR1(ERROR1), .ERROR2(ERROR2), .ERROR3(ERROR3), .ERROR4(ERROR4),
        .ERROR5(ERROR5), .ERROR6(ERROR6), .ERROR7(ERROR7), .ERROR8(ERROR8), .ERROR9(ERROR9)
    ) detector (
        .trim_first, .trim_second, .control({window, control[13:10], control[14], control[15]}), .dec
    );
endmodule
