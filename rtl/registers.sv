// Register block
`timescale 1ns / 1ps

module registers (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,
    output logic        enable,
    output logic [1:0]  ratio,
    output logic        auto_relock,
    output logic        skip_trim,
    output logic        band_override,
    output logic [3:0]  forced,
    output logic [2:0]  units,
    output logic [49:0] trims,
    output logic        lost_lock,
    input  logic [3:0]  setting,
    input  logic        locked,
    input  logic        band_done,
    input  logic        band_fail,
    input  logic        trim_done,
    input  logic        vctrl_edge,
    input  logic        lost_lock_set,
    input  logic        clear_trims,
    input  logic        trim_write,
    input  logic [3:0]  trim_phase,
    input  logic [4:0]  trim_code
);
    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] BAND   = 4'h1;
    localparam logic [3:0] STATUS = 4'h2;
    localparam logic [3:0] PUMP   = 4'h3;
    localparam logic [3:0] TRIM0  = 4'h6;

    logic [4:0] trim [10];

    for (genvar k = 0; k < 10; k++) begin : flatten
        assign trims[5*k +: 5] = trim[k];
    end

    // Control, band and pump registers; seven pump units at reset
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            enable        <= 1'b0;
            ratio         <= 2'b00;
            auto_relock   <= 1'b0;
            skip_trim     <= 1'b0;
            band_override <= 1'b0;
            forced        <= 4'b0100;
            units         <= 3'b110;
        end else if (write_enable)
            case (address)
                CTRL: {band_override, skip_trim, auto_relock, ratio, enable} <= write_data[5:0];
                BAND: forced <= write_data[3:0];
                PUMP: units  <= write_data[2:0];
                default: ;
            endcase

    // Sticky loss of lock, cleared by writing one
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            lost_lock <= 1'b0;
        else if (lost_lock_set)
            lost_lock <= 1'b1;
        else if (write_enable && address == STATUS && write_data[1])
            lost_lock <= 1'b0;

    // Trim codes: a preset clears them, the trim engine overrides the bus
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            for (int k = 0; k < 10; k++) trim[k] <= '0;
        else if (clear_trims)
            for (int k = 0; k < 10; k++) trim[k] <= '0;
        else if (trim_write)
            trim[trim_phase] <= trim_code;
        else if (write_enable && address >= TRIM0)
            trim[address - TRIM0] <= write_data[4:0];

    always_comb
        case (address)
            CTRL:    read_data = {2'b00, band_override, skip_trim, auto_relock, ratio, enable};
            BAND:    read_data = {setting, forced};
            STATUS:  read_data = {2'b00, vctrl_edge, trim_done, band_fail, band_done, lost_lock, locked};
            PUMP:    read_data = {5'b00000, units};
            4'h4, 4'h5: read_data = 8'h00;
            default: read_data = {3'b000, trim[address - TRIM0]};
        endcase
endmodule
