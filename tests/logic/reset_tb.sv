// Reset test
`timescale 1ns / 1ps

module reset_tb;
    logic        reference = 1'b0;
    logic        fb = 1'b0;
    logic        dec = 1'b0;
    logic        reset;
    logic [3:0]  address = 4'h0;
    logic [7:0]  write_data = 8'h00;
    logic        write_enable = 1'b0;
    logic [7:0]  read_data;
    logic [3:0]  b, s;
    logic [1:0]  m;
    logic [2:0]  u;
    logic        hold, swap, clk;
    logic [49:0] t;
    logic [23:0] control;
    logic [29:0] trim_first;
    logic [19:0] trim_second;

    bit clocks_on = 1'b0;
    bit fb_on = 1'b0;
    int unknown = 0;
    int mismatched = 0;

    always #5 if (clocks_on) reference = !reference;
    always #5.15 if (fb_on) fb = !fb;

    pll_logic dut (
        .reference, .fb, .dec, .reset, .address, .write_data, .write_enable, .read_data,
        .b, .m, .u, .hold, .s, .swap, .clk, .t
    );

    pll_logic_cosim wrapper (
        .inputs({write_data, address, write_enable, reset, dec, fb, reference}),
        .control, .trim_first, .trim_second
    );

    // Count unknown bits of every output, and compare the wrapper with the core
    task automatic inspect(input string when);
        logic [73:0] outputs;
        int found;
        outputs = {read_data, t, clk, swap, s, hold, u, m, b};
        found = 0;
        for (int i = 0; i < 74; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if ({trim_second, trim_first, control} !== {t, read_data, clk, swap, s, hold, u, m, b}) begin
            mismatched++;
            $display("  wrapper differs from the core %s", when);
        end
        unknown += found;
        $display("  %-34s unknown bits %0d (b %b m %b u %b hold %b s %b swap %b clk %b read %b)",
                 when, found, b, m, u, hold, s, swap, clk, read_data);
    endtask

    initial begin
        // Assert reset with every clock stopped
        #1 reset = 1'b1;
        #4 inspect("reset, no clock edge yet");

        // Start the reference, leave the divided clock absent
        clocks_on = 1'b1;
        repeat (4) @(posedge reference);
        #1 inspect("reset, reference running");
        @(negedge reference) reset = 1'b0;
        repeat (20) @(posedge reference);
        #1 inspect("released, divided clock absent");

        // Read every address
        for (int a = 0; a < 16; a++) begin
            @(negedge reference) address = a;
            #1 inspect($sformatf("released, address %0h", a));
        end

        // Start the divided clock
        fb_on = 1'b1;
        repeat (50) @(posedge reference);
        #1 inspect("released, divided clock running");

        $display("wrapper_mismatches = %0d", mismatched);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end
endmodule
