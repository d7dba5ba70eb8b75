// Duty trim
`timescale 1ns / 1ps

module duty_trim #(
    parameter int SETTLE = 16,
    parameter int PIPE   = 3
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       start,
    input  logic       decision,
    output logic [3:0] select,
    output logic       swap,
    output logic       write,
    output logic [3:0] phase,
    output logic [4:0] code,
    output logic       busy,
    output logic       finished
);
    // Use the decision taken SETTLE + 1 edges after a change; it reaches us PIPE edges later
    localparam int DECIDE = SETTLE + 1 + PIPE;

    typedef enum logic [1:0] {IDLE, APPLY, WAIT, STORE} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [4:0] trial_bit;
    logic [4:0] code_a, code_b;
    logic       side;

    // Offset-binary trial code of the search in progress
    logic [4:0] trial;
    assign trial = (side ? code_b : code_a) | trial_bit;

    // Mean of the two searches: each ends on the lower code of its trip bracket,
    // so the bracket midpoints average to (a + b + 1) / 2, with a half rounded towards zero
    logic signed [6:0] sum;
    logic signed [5:0] mean;
    assign sum  = $signed({2'b00, code_a}) + $signed({2'b00, code_b}) - 7'sd31;
    assign mean = (sum < 0) ? -6'(((-sum) >>> 1)) : 6'(sum >>> 1);

    // Sign and magnitude for the buffer: t4 = 1 raises the duty
    logic signed [5:0] value;
    logic [5:0]        magnitude;

    assign value     = (state == STORE) ? mean : $signed({1'b0, trial}) - 6'sd16;
    assign magnitude = value[5] ? -value : value;
    assign code      = {!value[5], magnitude[3:0]};

    assign write  = (state == APPLY) || (state == STORE);
    assign select = phase;
    assign swap   = side;
    assign busy   = (state != IDLE);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            timer     <= '0;
            trial_bit <= 5'b10000;
            code_a    <= '0;
            code_b    <= '0;
            side      <= 1'b0;
            phase     <= '0;
            finished  <= 1'b0;
        end else if (clear) begin
            state    <= IDLE;
            side     <= 1'b0;
            phase    <= '0;
            finished <= 1'b0;
        end else begin
            finished <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        phase     <= '0;
                        side      <= 1'b0;
                        trial_bit <= 5'b10000;
                        code_a    <= '0;
                        code_b    <= '0;
                        state     <= APPLY;
                    end

                APPLY: begin
                    timer <= '0;
                    state <= WAIT;
                end

                WAIT:
                    if (timer == DECIDE - 1) begin
                        // Keep the bit while the duty reads below the trip point; swap inverts dec
                        if (!(decision ^ side)) begin
                            if (side) code_b <= code_b | trial_bit;
                            else      code_a <= code_a | trial_bit;
                        end
                        side <= !side;
                        if (side) begin
                            trial_bit <= trial_bit >> 1;
                            if (trial_bit == 5'b00001) state <= STORE;
                            else                       state <= APPLY;
                        end else
                            state <= APPLY;
                    end else
                        timer <= timer + 1'b1;

                STORE:
                    if (phase == 4'd9) begin
                        finished <= 1'b1;
                        state    <= IDLE;
                    end else begin
                        phase     <= phase + 1'b1;
                        trial_bit <= 5'b10000;
                        code_a    <= '0;
                        code_b    <= '0;
                        state     <= APPLY;
                    end

                default: state <= IDLE;
            endcase
        end
endmodule
