// Duty trim engine for d_cosim
`timescale 1ns / 1ps

module duty_trim_cosim (
    input  logic [3:0]  inputs,
    output logic [15:0] control
);
    logic        reference, dec, reset, start;
    logic        reset_n, decision;
    logic [3:0]  select, phase;
    logic        swap, write, busy, finished;
    logic [4:0]  code;
    logic [49:0] trims;

    assign {start, reset, dec, reference} = inputs;

    // Reset and decision synchronisers as in pll_logic
    reset_sync reference_reset (.clock(reference), .reset, .reset_n);
    sync_bit dec_sync (.clock(reference), .reset_n, .in(dec), .out(decision));

    duty_trim trim (
        .clock(reference), .reset_n, .clear(1'b0), .start, .decision,
        .select, .swap, .write, .phase, .code, .busy, .finished
    );

    // Hold the stored codes in the register block, with its bus idle
    registers bank (
        .clock(reference), .reset_n, .address(4'h0), .write_data(8'h00), .write_enable(1'b0), .read_data(),
        .enable(), .ratio(), .auto_relock(), .skip_trim(), .band_override(), .forced(), .units(),
        .trims, .lost_lock(), .setting(4'h0), .locked(1'b0), .band_done(1'b0), .band_fail(1'b0),
        .trim_done(1'b0), .vctrl_edge(1'b0), .lost_lock_set(1'b0), .clear_trims(1'b0),
        .trim_write(write), .trim_phase(phase), .trim_code(code)
    );

    // Detector select and swap as pll_logic drives them while the trim is busy
    assign control = {finished, busy, phase, trims[4:0], busy && swap, busy ? select : 4'd12};
endmodule
