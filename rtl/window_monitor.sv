// Control-voltage window monitor
`timescale 1ns / 1ps

module window_monitor #(
    parameter int PARK   = 16,
    parameter int SETTLE = 256,
    parameter int PIPE   = 3
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       run,
    input  logic       decision,
    output logic [3:0] select,
    output logic       vctrl_edge
);
    localparam int DECIDE = SETTLE + 1 + PIPE;

    localparam logic [3:0] LOW_EDGE  = 4'd10;
    localparam logic [3:0] HIGH_EDGE = 4'd11;
    localparam logic [3:0] PARKED    = 4'd12;

    typedef enum logic [1:0] {PARK_LOW, READ_LOW, PARK_HIGH, READ_HIGH} state_t;

    state_t     state;
    logic [8:0] timer;
    logic       above_low;

    always_comb
        case (state)
            READ_LOW:  select = LOW_EDGE;
            READ_HIGH: select = HIGH_EDGE;
            default:   select = PARKED;
        endcase

    // Park the mux before each window input so that it takes little charge from vctrl
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state      <= PARK_LOW;
            timer      <= '0;
            above_low  <= 1'b1;
            vctrl_edge <= 1'b0;
        end else if (!run) begin
            state      <= PARK_LOW;
            timer      <= '0;
            above_low  <= 1'b1;
            vctrl_edge <= 1'b0;
        end else
            case (state)
                PARK_LOW, PARK_HIGH:
                    if (timer == PARK - 1) begin
                        timer <= '0;
                        if (state == PARK_LOW) state <= READ_LOW;
                        else                   state <= READ_HIGH;
                    end else
                        timer <= timer + 1'b1;

                READ_LOW:
                    if (timer == DECIDE - 1) begin
                        above_low <= decision;
                        timer     <= '0;
                        state     <= PARK_HIGH;
                    end else
                        timer <= timer + 1'b1;

                default:
                    if (timer == DECIDE - 1) begin
                        vctrl_edge <= !above_low || decision;
                        timer      <= '0;
                        state      <= PARK_LOW;
                    end else
                        timer <= timer + 1'b1;
            endcase
endmodule
