// Divided-clock count in the reference domain
`timescale 1ns / 1ps

module count_sync #(
    parameter int WIDTH = 8
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] gray_async,
    output logic [WIDTH-1:0] delta
);
    logic [WIDTH-1:0] stage;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] last;

    // Convert Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : convert
        assign binary[i] = ^gray[WIDTH-1:i];
    end

    // Synchronise, then take the edges counted since the last reference cycle
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            stage <= '0;
            gray  <= '0;
            last  <= '0;
            delta <= '0;
        end else begin
            stage <= gray_async;
            gray  <= stage;
            last  <= binary;
            delta <= binary - last;
        end
endmodule
