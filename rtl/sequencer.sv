// Start-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int PRESET  = 128,
    parameter int WINDOWS = 64,
    parameter int WINDOW  = 64
) (
    input  logic clock,
    input  logic reset_n,
    input  logic enable,
    input  logic auto_relock,
    input  logic skip_trim,
    input  logic search_finished,
    input  logic search_fail,
    input  logic locked,
    input  logic slip,
    input  logic trim_finished,
    output logic hold,
    output logic search_clear,
    output logic search_start,
    output logic loop_run,
    output logic trim_clear,
    output logic trim_start,
    output logic window_run,
    output logic clear_trims,
    output logic lost_lock_set,
    output logic band_done,
    output logic band_fail,
    output logic trim_done
);
    localparam int TIMEOUT = WINDOWS * WINDOW;

    typedef enum logic [2:0] {IDLE, PRESETTING, SEARCH, WAIT_LOCK, TRIM, READY, FAILED} state_t;

    state_t      state;
    logic [12:0] timer;

    // Restart from preset after a loss of lock or a timed-out wait
    logic lost, restart;
    assign lost    = ((state == TRIM || state == READY) && slip)
                  || (state == WAIT_LOCK && !locked && timer == TIMEOUT - 1);
    assign restart = lost && auto_relock;

    assign hold          = !(state == WAIT_LOCK || state == TRIM || state == READY);
    assign search_start  = (state == PRESETTING && timer == PRESET - 1);
    assign search_clear  = (state == IDLE || state == PRESETTING) && !search_start;
    assign loop_run      = !hold;
    assign trim_clear    = (state != TRIM);
    assign window_run    = (state == READY) && locked;
    assign lost_lock_set = lost;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            timer       <= '0;
            trim_start  <= 1'b0;
            clear_trims <= 1'b0;
            band_done   <= 1'b0;
            band_fail   <= 1'b0;
            trim_done   <= 1'b0;
        end else begin
            trim_start  <= 1'b0;
            clear_trims <= 1'b0;
            if (!enable)
                state <= IDLE;
            else if ((state == IDLE) || restart) begin
                // Preset: hold on, middle band, trims at zero unless they come from the bus
                state       <= PRESETTING;
                timer       <= '0;
                clear_trims <= !skip_trim;
                band_done   <= 1'b0;
                band_fail   <= 1'b0;
                trim_done   <= 1'b0;
            end else
                case (state)
                    PRESETTING:
                        if (timer == PRESET - 1)
                            state <= SEARCH;
                        else
                            timer <= timer + 1'b1;

                    SEARCH:
                        if (search_finished) begin
                            band_done <= 1'b1;
                            band_fail <= search_fail;
                            timer     <= '0;
                            if (search_fail) state <= FAILED;
                            else             state <= WAIT_LOCK;
                        end

                    WAIT_LOCK:
                        if (locked) begin
                            trim_start <= !skip_trim;
                            if (skip_trim) state <= READY;
                            else           state <= TRIM;
                        end else if (timer == TIMEOUT - 1)
                            timer <= '0;
                        else
                            timer <= timer + 1'b1;

                    TRIM:
                        if (trim_finished) begin
                            trim_done <= 1'b1;
                            state     <= READY;
                        end

                    default: ;
                endcase
        end
endmodule
