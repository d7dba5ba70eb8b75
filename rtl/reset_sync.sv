// Reset synchroniser
`timescale 1ns / 1ps

module reset_sync (
    input  logic clock,
    input  logic reset,
    output logic reset_n
);
    logic stage;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clock or posedge reset)
        if (reset) {reset_n, stage} <= 2'b00;
        else       {reset_n, stage} <= {stage, 1'b1};
endmodule
