// Lock and slip detector
`timescale 1ns / 1ps

module lock_detect #(
    parameter int SPAN = 1024
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       run,
    input  logic [7:0] delta,
    output logic       locked,
    output logic       slip
);
    logic signed [9:0] difference;
    logic signed [9:0] next;
    logic [$clog2(SPAN)-1:0] good;

    // Add one reference cycle, take away the divided edges seen
    assign next = difference + 10'sd1 - $signed({2'b00, delta});

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            difference <= '0;
            good       <= '0;
            locked     <= 1'b0;
            slip       <= 1'b0;
        end else if (!run) begin
            difference <= '0;
            good       <= '0;
            locked     <= 1'b0;
            slip       <= 1'b0;
        end else if (next > 10'sd1 || next < -10'sd1) begin
            // Start a new span after a slip of two cycles or more
            difference <= '0;
            good       <= '0;
            locked     <= 1'b0;
            slip       <= 1'b1;
        end else begin
            difference <= next;
            slip       <= 1'b0;
            if (good == SPAN - 1)
                locked <= 1'b1;
            else
                good <= good + 1'b1;
        end
endmodule
