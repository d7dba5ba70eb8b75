// PLL control logic
`timescale 1ns / 1ps

module pll_logic (
    input  logic        reference,
    input  logic        fb,
    input  logic        dec,
    input  logic        reset,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,
    output logic [3:0]  b,
    output logic [1:0]  m,
    output logic [2:0]  u,
    output logic        hold,
    output logic [3:0]  s,
    output logic        swap,
    output logic        clk,
    output logic [49:0] t
);
    localparam logic [3:0] PARKED = 4'd12;

    logic       reset_n, fb_reset_n;
    logic [7:0] gray, delta;
    logic       decision;

    logic       enable, auto_relock, skip_trim, band_override, lost_lock;
    logic [1:0] ratio;
    logic [3:0] forced, setting;
    logic [2:0] units;

    logic search_clear, search_start, search_finished, search_fail;
    logic loop_run, locked, slip;
    logic trim_clear, trim_start, trim_busy, trim_finished, trim_write;
    logic [3:0] trim_select, trim_phase;
    logic [4:0] trim_code;
    logic trim_swap;
    logic window_run, vctrl_edge;
    logic [3:0] window_select;
    logic clear_trims, lost_lock_set, band_done, band_fail, trim_done;

    // Resets of the two clock domains
    reset_sync reference_reset (.clock(reference), .reset, .reset_n);
    reset_sync fb_reset        (.clock(fb), .reset, .reset_n(fb_reset_n));

    // Divided-clock count and comparator decision into the reference domain
    fb_counter counter (.fb, .reset_n(fb_reset_n), .gray);
    count_sync count   (.clock(reference), .reset_n, .gray_async(gray), .delta);
    sync_bit dec_sync  (.clock(reference), .reset_n, .in(dec), .out(decision));

    registers bank (
        .clock(reference), .reset_n, .address, .write_data, .write_enable, .read_data,
        .enable, .ratio, .auto_relock, .skip_trim, .band_override, .forced, .units,
        .trims(t), .lost_lock, .setting, .locked, .band_done, .band_fail, .trim_done,
        .vctrl_edge, .lost_lock_set, .clear_trims, .trim_write, .trim_phase, .trim_code
    );

    sequencer control (
        .clock(reference), .reset_n, .enable, .auto_relock, .skip_trim,
        .search_finished, .search_fail, .locked, .slip, .trim_finished,
        .hold, .search_clear, .search_start, .loop_run, .trim_clear, .trim_start,
        .window_run, .clear_trims, .lost_lock_set, .band_done, .band_fail, .trim_done
    );

    band_search search (
        .clock(reference), .reset_n, .clear(search_clear), .start(search_start),
        .force_setting(band_override), .forced, .delta, .setting,
        .finished(search_finished), .fail(search_fail)
    );

    lock_detect lock (.clock(reference), .reset_n, .run(loop_run), .delta, .locked, .slip);

    duty_trim trim (
        .clock(reference), .reset_n, .clear(trim_clear), .start(trim_start), .decision,
        .select(trim_select), .swap(trim_swap), .write(trim_write), .phase(trim_phase),
        .code(trim_code), .busy(trim_busy), .finished(trim_finished)
    );

    window_monitor window (
        .clock(reference), .reset_n, .run(window_run), .decision,
        .select(window_select), .vctrl_edge
    );

    // Detector select: phases while trimming, window inputs while locked, parked otherwise
    assign s    = trim_busy ? trim_select : (window_run ? window_select : PARKED);
    assign swap = trim_busy && trim_swap;

    // Clock the comparator from the reference
    assign clk = reference;

    assign b = setting;
    assign m = ratio;
    assign u = units;
endmodule
