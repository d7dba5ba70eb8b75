// PLL control logic for d_cosim
`timescale 1ns / 1ps

module pll_logic_cosim (
    input  logic [16:0] inputs,
    output logic [23:0] control,
    output logic [29:0] trim_first,
    output logic [19:0] trim_second
);
    // Keep every port within 32 bits, because the Icarus shim of d_cosim moves each port as one word
    pll_logic logic_core (
        .reference(inputs[0]), .fb(inputs[1]), .dec(inputs[2]), .reset(inputs[3]),
        .write_enable(inputs[4]), .address(inputs[8:5]), .write_data(inputs[16:9]),
        .b(control[3:0]), .m(control[5:4]), .u(control[8:6]), .hold(control[9]),
        .s(control[13:10]), .swap(control[14]), .clk(control[15]), .read_data(control[23:16]),
        .t({trim_second, trim_first})
    );
endmodule
