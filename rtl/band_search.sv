// Band search
`timescale 1ns / 1ps

module band_search #(
    parameter int       WINDOW  = 256,
    parameter int       SETTLE  = 16,
    parameter int       REACH   = 16,
    parameter bit [3:0] MIDDLE  = 4'b0100
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       start,
    input  logic       force_setting,
    input  logic [3:0] forced,
    input  logic [7:0] delta,
    output logic [3:0] setting,
    output logic       finished,
    output logic       fail
);
    // The window holds as many reference cycles as the target count
    localparam int TARGET  = WINDOW;
    localparam int MISSING = TARGET / 2;

    // A divided clock above half the target leaves at most three cycles without an edge, sampling included
    localparam int GAP = 4;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, JUDGE, PICK, CHOOSE} state_t;
    typedef enum logic [1:0] {SAR, BOTTOM, RECOUNT} stage_t;

    state_t     state;
    stage_t     stage;
    logic [8:0] timer;
    logic [9:0] count;
    logic [2:0] gap;
    logic       stalled;
    logic       range;
    logic [2:0] trial_bit;
    logic [2:0] code;
    logic [9:0] kept, failed;
    logic       kept_valid, failed_valid;
    logic [3:0] best;
    logic [9:0] best_count;
    logic [3:0] other;
    logic [9:0] other_count;

    // Compare two counts by their distance from the target in log terms; across the target the upper
    // count is nearer when the product of the two is below the target squared (geometric midpoint)
    logic [9:0]  near_a, near_b;
    logic [19:0] product;
    logic        b_nearer;

    assign near_a  = (state == CHOOSE) ? best_count : kept;
    assign near_b  = (state == CHOOSE) ? other_count : failed;
    assign product = near_a * near_b;

    always_comb begin
        case ({near_a > TARGET, near_b > TARGET})
            2'b00:   b_nearer = near_b > near_a;
            2'b11:   b_nearer = near_b < near_a;
            2'b01:   b_nearer = product < TARGET * TARGET;
            default: b_nearer = product > TARGET * TARGET;
        endcase
    end

    // Sum the divided-clock edges, saturating
    logic [10:0] sum;
    assign sum = count + delta;

    // Keep the trial of this step, then the next trial of the search
    logic [2:0] code_kept;
    assign code_kept = (count <= TARGET) ? (code | trial_bit) : code;

    // Take the nearer of the last kept and the last failed band of this range
    logic [3:0] pick;
    logic [9:0] pick_count;

    always_comb
        if (kept_valid && failed_valid && b_nearer) begin
            pick       = {range, code + 3'd1};
            pick_count = failed;
        end else if (kept_valid) begin
            pick       = {range, code};
            pick_count = kept;
        end else begin
            pick       = {range, code};
            pick_count = failed;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state        <= IDLE;
            stage        <= SAR;
            timer        <= '0;
            count        <= '0;
            gap          <= '0;
            stalled      <= 1'b0;
            range        <= 1'b0;
            trial_bit    <= 3'b100;
            code         <= '0;
            kept         <= '0;
            failed       <= '0;
            kept_valid   <= 1'b0;
            failed_valid <= 1'b0;
            best         <= MIDDLE;
            best_count   <= '0;
            other        <= MIDDLE;
            other_count  <= '0;
            setting      <= MIDDLE;
            finished     <= 1'b0;
            fail         <= 1'b0;
        end else if (clear) begin
            state    <= IDLE;
            setting  <= MIDDLE;
            finished <= 1'b0;
            fail     <= 1'b0;
        end else begin
            finished <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        fail  <= 1'b0;
                        timer <= '0;
                        state <= SETTLING;
                        if (force_setting) begin
                            stage   <= RECOUNT;
                            best    <= forced;
                            setting <= forced;
                        end else begin
                            stage        <= SAR;
                            range        <= 1'b0;
                            trial_bit    <= 3'b100;
                            code         <= '0;
                            kept_valid   <= 1'b0;
                            failed_valid <= 1'b0;
                            setting      <= {1'b0, 3'b100};
                        end
                    end

                SETTLING:
                    if (timer == SETTLE - 1) begin
                        timer   <= '0;
                        count   <= '0;
                        gap     <= '0;
                        stalled <= 1'b0;
                        state   <= COUNTING;
                    end else
                        timer <= timer + 1'b1;

                COUNTING: begin
                    count <= sum[10] ? 10'h3ff : sum[9:0];
                    if (delta != 0)
                        gap <= '0;
                    else if (gap == GAP - 1)
                        stalled <= 1'b1;
                    else
                        gap <= gap + 1'b1;
                    if (timer == WINDOW - 1) begin
                        timer <= '0;
                        state <= JUDGE;
                    end else
                        timer <= timer + 1'b1;
                end

                JUDGE:
                    // Repeat a step whose clock was missing, or stopped or started within the window
                    if (count < MISSING || stalled)
                        state <= SETTLING;
                    else
                        case (stage)
                            SAR: begin
                                if (count <= TARGET) begin
                                    kept       <= count;
                                    kept_valid <= 1'b1;
                                end else begin
                                    failed       <= count;
                                    failed_valid <= 1'b1;
                                end
                                code <= code_kept;
                                if (trial_bit == 3'b001) begin
                                    if (code_kept == 3'b000) begin
                                        stage   <= BOTTOM;
                                        setting <= {range, 3'b000};
                                        state   <= SETTLING;
                                    end else
                                        state <= PICK;
                                end else begin
                                    trial_bit <= trial_bit >> 1;
                                    setting   <= {range, code_kept | (trial_bit >> 1)};
                                    state     <= SETTLING;
                                end
                            end

                            BOTTOM: begin
                                if (count <= TARGET) begin
                                    kept       <= count;
                                    kept_valid <= 1'b1;
                                end else
                                    failed <= count;
                                state <= PICK;
                            end

                            default: begin
                                fail     <= (count + REACH < TARGET) || (count > TARGET + REACH);
                                finished <= 1'b1;
                                state    <= IDLE;
                            end
                        endcase

                PICK: begin
                    // Search the slow range too when the target lies near the bottom of the fast range
                    if (!range) begin
                        best       <= pick;
                        best_count <= pick_count;
                        if (code <= 3'd2) begin
                            stage        <= SAR;
                            range        <= 1'b1;
                            trial_bit    <= 3'b100;
                            code         <= '0;
                            kept_valid   <= 1'b0;
                            failed_valid <= 1'b0;
                            setting      <= {1'b1, 3'b100};
                            state        <= SETTLING;
                        end else begin
                            stage   <= RECOUNT;
                            setting <= pick;
                            state   <= SETTLING;
                        end
                    end else begin
                        other       <= pick;
                        other_count <= pick_count;
                        state       <= CHOOSE;
                    end
                end

                CHOOSE: begin
                    stage   <= RECOUNT;
                    best    <= b_nearer ? other : best;
                    setting <= b_nearer ? other : best;
                    state   <= SETTLING;
                end

                default: state <= IDLE;
            endcase
        end
endmodule
