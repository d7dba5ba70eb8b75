// Divided-clock Gray counter
`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // Register the Gray code itself so that only one bit moves at each edge
    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
endmodule
