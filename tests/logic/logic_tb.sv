// Logic testbench around the behavioural loop
`timescale 1ns / 1ps

module logic_tb;
    logic        reference = 1'b0;
    logic        reset = 1'b1;
    logic [3:0]  address = '0;
    logic [7:0]  write_data = '0;
    logic        write_enable = 1'b0;
    logic [7:0]  read_data;
    logic        fb, dec, hold, swap, clk;
    logic [3:0]  b, s;
    logic [1:0]  m;
    logic [2:0]  u;
    logic [49:0] t;
    logic [63:0] vctrl_bits;

    always #5 reference = !reference;

    pll_logic dut (
        .reference, .fb, .dec, .reset, .address, .write_data, .write_enable, .read_data,
        .b, .m, .u, .hold, .s, .swap, .clk, .t
    );
    loop_plant loop (.reference, .b, .m, .hold, .fb, .vctrl_bits);
    detector_plant detector (.clk, .s, .swap, .t, .vctrl_bits, .dec);

    // Register map
    localparam logic [3:0] CTRL = 4'h0, BAND = 4'h1, STATUS = 4'h2, PUMP = 4'h3, TRIM0 = 4'h6;
    localparam logic [7:0] ENABLE = 8'h01, AUTO_RELOCK = 8'h08, SKIP_TRIM = 8'h10, BAND_OVERRIDE = 8'h20;
    localparam logic [7:0] LOCKED = 8'h01, LOST_LOCK = 8'h02, BAND_DONE = 8'h04, BAND_FAIL = 8'h08;
    localparam logic [7:0] TRIM_DONE = 8'h10, VCTRL_EDGE = 8'h20;

    localparam real VCM = 1.25;
    localparam real RESOLUTION = 2.0 / 256.0;

    string name;
    int    checks = 0;
    int    failures = 0;

    // Watch the lock and band flags for the whole case
    bit locked_seen = 1'b0;
    bit band_done_dropped = 1'b0;
    always @(posedge reference) begin
        if (dut.locked) locked_seen = 1'b1;
        if (dut.band_done === 1'b0 && $realtime > 0) band_done_dropped = 1'b1;
    end

    task automatic check(input string what, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        if (detail.len() > 0) $display("  %s %s (%s)", ok ? "ok  " : "FAIL", what, detail);
        else                  $display("  %s %s", ok ? "ok  " : "FAIL", what);
    endtask

    // Bus cycles, driven away from the sampling edge
    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge reference);
        address = where;
        write_data = value;
        write_enable = 1'b1;
        @(negedge reference);
        write_enable = 1'b0;
    endtask

    task automatic read(input logic [3:0] where, output logic [7:0] value);
        @(negedge reference);
        address = where;
        #1 value = read_data;
    endtask

    task automatic power_up;
        reset = 1'b1;
        repeat (4) @(posedge reference);
        @(negedge reference) reset = 1'b0;
        repeat (4) @(posedge reference);
    endtask

    // Wait until the status bits under mask read as wanted, or time out
    task automatic wait_status(input logic [7:0] mask, input logic [7:0] wanted, input real limit_us,
                               output bit reached);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        address = STATUS;
        reached = 1'b0;
        while (!reached && $realtime < deadline) begin
            @(posedge reference);
            #1 reached = ((read_data & mask) == wanted);
        end
    endtask

    task automatic run_for(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic int target_divider(input logic [1:0] ratio);
        return ratio[1] ? 32 : (ratio[0] ? 28 : 24);
    endfunction

    // Setting whose vcm frequency is nearest the target in log terms
    function automatic logic [3:0] nearest(input real target);
        logic [3:0] best;
        real distance, best_distance;
        best = 0;
        best_distance = 1e9;
        for (int k = 0; k < 16; k++) begin
            distance = magnitude($ln(loop.frequency(k, VCM) / target));
            if (distance < best_distance) begin
                best = k;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    // Band checks: nearest within the count's resolution, and the lock point near vcm
    task automatic check_band(input real target);
        logic [3:0] best;
        real kept_distance, best_distance;
        best = nearest(target);
        kept_distance = magnitude($ln(loop.frequency(b, VCM) / target));
        best_distance = magnitude($ln(loop.frequency(best, VCM) / target));
        check("kept setting is the nearest within two counts", kept_distance <= best_distance + RESOLUTION,
              $sformatf("kept %04b at %.3f GHz, nearest %04b at %.3f GHz, target %.3f GHz",
                        b, loop.frequency(b, VCM), best, loop.frequency(best, VCM), target));
    endtask

    task automatic check_lock_point;
        check("lock point within 0.2 V of vcm", magnitude(loop.vctrl - VCM) <= 0.2,
              $sformatf("vctrl %.3f V", loop.vctrl));
    endtask

    // The trim ends within one step of the duty that the averaged detector reads as 50%;
    // the detector's residual offset, the mean of its two trip points, comes on top
    task automatic check_duty;
        real centre, error;
        centre = 0.5 + 0.5 * (detector.trip0 + detector.trip1) / 0.6;
        for (int k = 0; k < 10; k++) begin
            error = detector.duty(k) - centre;
            check($sformatf("phase %0d duty within one trim step of the detector's 50%%", k),
                  magnitude(error) <= detector.step,
                  $sformatf("code %05b, duty %.3f%%, %+.3f steps from it, %+.3f steps from 50%%", t[5*k +: 5],
                            100.0 * detector.duty(k), error / detector.step,
                            (detector.duty(k) - 0.5) / detector.step));
        end
    endtask

    task automatic check_status(input logic [7:0] mask, input logic [7:0] wanted, input string what);
        logic [7:0] value;
        read(STATUS, value);
        check(what, (value & mask) == wanted, $sformatf("STATUS %02h", value));
    endtask

    task automatic check_protocol;
        check("window inputs read only after parking", detector.violations == 0,
              $sformatf("%0d violations", detector.violations));
    endtask

    // Cold start at one ratio to lock and trim, buffers with a spread of duty errors
    task automatic cold_start(input logic [1:0] ratio);
        bit reached;
        real target;
        real errors [10];
        errors = '{0.008, -0.011, 0.015, -0.004, 0.002, -0.016, 0.010, -0.007, 0.005, -0.013};
        for (int k = 0; k < 10; k++) detector.duty_error[k] = (ratio == 2'b01) ? -errors[k] : errors[k];
        target = 0.1 * target_divider(ratio);
        power_up;
        write(CTRL, ENABLE | (ratio << 1));
        wait_status(LOCKED | TRIM_DONE, LOCKED | TRIM_DONE, 150.0, reached);
        check("locked and trimmed", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(12.0);
        check("divider code follows the ratio", m == ratio, $sformatf("m %02b", m));
        check_status(LOCKED | LOST_LOCK | BAND_DONE | BAND_FAIL | TRIM_DONE | VCTRL_EDGE,
                     LOCKED | BAND_DONE | TRIM_DONE, "status: locked, band and trim done, nothing else");
        check_band(target);
        check_lock_point();
        check_duty();
        check_protocol();
    endtask

    // Target placed a given share above or below the boundary between two settings
    task automatic boundary(input logic [1:0] ratio, input logic [3:0] lower, input logic [3:0] upper,
                            input real offset);
        bit reached;
        real target;
        target = 0.1 * target_divider(ratio);
        loop.scale = target / ((1.0 + offset) * $sqrt(loop.frequency(lower, VCM) * loop.frequency(upper, VCM)));
        $display("  target %.3f GHz at %+.1f%% from the boundary of %04b and %04b, scale %.4f",
                 target, 100.0 * offset, lower, upper, loop.scale);
        power_up;
        write(CTRL, ENABLE | SKIP_TRIM | (ratio << 1));
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(3.0);
        check_status(BAND_DONE | BAND_FAIL, BAND_DONE, "band done, band_fail clear");
        check_band(target);
        if (magnitude(offset) > 0.01)
            check("setting on the target's side of the boundary", b == nearest(target),
                  $sformatf("kept %04b, nearest %04b", b, nearest(target)));
        check_lock_point();
    endtask

    // Target a share above the vcm frequency of one setting
    task automatic above_centre(input logic [1:0] ratio, input logic [3:0] setting, input real offset);
        bit reached;
        real target;
        target = 0.1 * target_divider(ratio);
        loop.scale = target / ((1.0 + offset) * loop.frequency(setting, VCM));
        $display("  target %.3f GHz at %+.1f%% from the centre of %04b, scale %.4f", target, 100.0 * offset, setting,
                 loop.scale);
        power_up;
        write(CTRL, ENABLE | SKIP_TRIM | (ratio << 1));
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(3.0);
        check_status(BAND_DONE | BAND_FAIL, BAND_DONE, "band done, band_fail clear");
        check_band(target);
        check("setting is the nearest", b == nearest(target), $sformatf("kept %04b, nearest %04b", b, nearest(target)));
        check_lock_point();
    endtask

    // A search that finds no band
    task automatic no_band(input logic [1:0] ratio, input real scale);
        bit reached;
        logic [7:0] value;
        loop.scale = scale;
        $display("  oscillator scaled by %.3f: settings span %.3f to %.3f GHz at vcm, target %.3f GHz",
                 scale, loop.frequency(4'b1000, VCM), loop.frequency(4'b0111, VCM), 0.1 * target_divider(ratio));
        power_up;
        write(CTRL, ENABLE | AUTO_RELOCK | (ratio << 1));
        wait_status(BAND_DONE, BAND_DONE, 60.0, reached);
        check("band search finished", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(20.0);
        check_status(LOCKED | BAND_DONE | BAND_FAIL, BAND_DONE | BAND_FAIL, "band_fail set, not locked");
        check("hold stays on", hold === 1'b1, "");
        check("never locked", !locked_seen, "");
        read(BAND, value);
        check("setting found is the extreme one", value[7:4] == nearest(0.1 * target_divider(ratio)),
              $sformatf("BAND %02h", value));
    endtask

    // Divided clock absent for 20 us after enable
    task automatic clock_absent_at_enable;
        bit reached;
        logic [7:0] value;
        power_up;
        loop.fb_enable = 1'b0;
        write(CTRL, ENABLE | SKIP_TRIM | AUTO_RELOCK | (2'b10 << 1));
        run_for(20.0);
        read(STATUS, value);
        check("no band kept while the clock is absent", (value & BAND_DONE) == 0, $sformatf("STATUS %02h", value));
        loop.fb_enable = 1'b1;
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked once the clock returns", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(3.0);
        check_status(LOCKED | BAND_FAIL | BAND_DONE, LOCKED | BAND_DONE, "locked, band_fail clear");
        check_band(3.2);
        check_lock_point();
    endtask

    // Divided clock stopped for 10 us while locked, with auto-relock
    task automatic clock_stopped_in_lock;
        bit reached;
        power_up;
        write(CTRL, ENABLE | SKIP_TRIM | AUTO_RELOCK | (2'b10 << 1));
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked before the stop", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(2.0);
        band_done_dropped = 1'b0;
        loop.fb_enable = 1'b0;
        run_for(10.0);
        loop.fb_enable = 1'b1;
        check("sequence restarted from preset", band_done_dropped, "");
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked again", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(3.0);
        check_status(LOCKED | LOST_LOCK | BAND_FAIL | BAND_DONE, LOCKED | LOST_LOCK | BAND_DONE,
                     "locked, lost_lock kept, band_fail clear");
        check_band(3.2);
        check_lock_point();
    endtask

    // Oscillator capped 1.2% below the target
    task automatic capped_oscillator;
        bit reached;
        logic [7:0] value;
        loop.cap_ghz = 3.2 * (1.0 - 0.012);
        power_up;
        write(CTRL, ENABLE | SKIP_TRIM | (2'b10 << 1));
        wait_status(LOST_LOCK, LOST_LOCK, 100.0, reached);
        check("lost_lock set", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        check("locked never asserted", !locked_seen, "");
        check_status(BAND_FAIL | BAND_DONE, BAND_DONE, "band done, band_fail clear");

        // Clear lost_lock by writing one, and only one
        write(STATUS, 8'h00);
        check_status(LOST_LOCK, LOST_LOCK, "writing zero leaves lost_lock");
        write(STATUS, LOST_LOCK);
        check_status(LOST_LOCK, 8'h00, "writing one clears lost_lock");

        // Restart from preset at the next timeout once auto-relock is on
        band_done_dropped = 1'b0;
        write(CTRL, ENABLE | SKIP_TRIM | AUTO_RELOCK | (2'b10 << 1));
        run_for(45.0);
        check("timeout restarts from preset with auto-relock", band_done_dropped, "");
        check("locked never asserted", !locked_seen, "");
    endtask

    // Duty trim with a large comparator offset in each swap state
    task automatic duty_offset;
        bit reached;
        real errors [10];
        logic [7:0] value;
        errors = '{0.012, -0.008, 0.020, -0.019, 0.004, -0.003, 0.016, -0.014, 0.009, -0.021};
        for (int k = 0; k < 10; k++) detector.duty_error[k] = errors[k];

        // Trip points of seed 1 in the detector's mismatch look at tt (schematic)
        detector.trip0 = 20.33e-3;
        detector.trip1 = -19.91e-3;
        power_up;
        write(BAND, 8'h02);
        write(CTRL, ENABLE | BAND_OVERRIDE | (2'b10 << 1));
        wait_status(TRIM_DONE, TRIM_DONE, 60.0, reached);
        check("trim done", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        check_duty();
        for (int k = 0; k < 10; k++) begin
            read(TRIM0 + k, value);
            check($sformatf("TRIM%0d reads the buffer's code", k), value == {3'b000, t[5*k +: 5]},
                  $sformatf("%02h", value));
        end
        check_protocol();
    endtask

    // Lock voltage moved by scaling the oscillator slowly
    task automatic drift_to(input real voltage, input real microseconds);
        real start, finish;
        start = loop.scale;
        finish = 3.2 / (loop.frequency(b, voltage) / loop.scale);
        for (int i = 1; i <= 100; i++) begin
            loop.scale = start + (finish - start) * i / 100.0;
            #(microseconds * 10.0);
        end
    endtask

    task automatic window_edges;
        bit reached;
        power_up;
        write(BAND, 8'h02);
        write(CTRL, ENABLE | SKIP_TRIM | BAND_OVERRIDE | (2'b10 << 1));
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked", reached, $sformatf("after %.1f us", $realtime / 1000.0));
        run_for(12.0);
        check_status(VCTRL_EDGE | LOCKED, LOCKED, $sformatf("vctrl_edge clear at %.3f V", loop.vctrl));
        drift_to(1.50, 10.0);
        run_for(12.0);
        check_status(VCTRL_EDGE | LOCKED | LOST_LOCK, LOCKED,
                     $sformatf("vctrl_edge clear at %.3f V", loop.vctrl));
        drift_to(1.60, 10.0);
        run_for(12.0);
        check_status(VCTRL_EDGE | LOCKED | LOST_LOCK, VCTRL_EDGE | LOCKED,
                     $sformatf("vctrl_edge set at %.3f V, still locked", loop.vctrl));
        drift_to(1.25, 10.0);
        run_for(12.0);
        check_status(VCTRL_EDGE | LOCKED | LOST_LOCK, LOCKED,
                     $sformatf("vctrl_edge clear at %.3f V", loop.vctrl));
        drift_to(1.00, 10.0);
        run_for(12.0);
        check_status(VCTRL_EDGE | LOCKED | LOST_LOCK, LOCKED,
                     $sformatf("vctrl_edge clear at %.3f V", loop.vctrl));
        drift_to(0.90, 10.0);
        run_for(12.0);
        check_status(VCTRL_EDGE | LOCKED | LOST_LOCK, VCTRL_EDGE | LOCKED,
                     $sformatf("vctrl_edge set at %.3f V, still locked", loop.vctrl));
        check_protocol();
    endtask

    // Register reads, writes, write-one-to-clear and unused addresses
    logic [7:0] earlier [16];
    logic [7:0] later [16];

    task automatic registers;
        bit reached;
        logic [7:0] value, expected;
        power_up;
        for (int a = 0; a < 16; a++) begin
            expected = (a == BAND) ? 8'h44 : ((a == PUMP) ? 8'h06 : 8'h00);
            read(a, value);
            check($sformatf("reset value at %0h", a), value == expected, $sformatf("%02h", value));
        end
        check("outputs at reset", b == 4'b0100 && m == 2'b00 && u == 3'b110 && hold && s == 4'd12 && !swap && t == '0,
              $sformatf("b %04b m %02b u %03b hold %b s %0d swap %b", b, m, u, hold, s, swap));

        // Write and read back each field
        write(CTRL, 8'hfe);
        read(CTRL, value);
        check("CTRL keeps bits 5..0", value == 8'h3e, $sformatf("%02h", value));
        check("ratio drives m", m == 2'b11, $sformatf("m %02b", m));
        write(CTRL, 8'h00);
        write(BAND, 8'ha7);
        read(BAND, value);
        check("BAND: forced setting written, found setting read-only", value == 8'h47, $sformatf("%02h", value));
        write(PUMP, 8'hf9);
        read(PUMP, value);
        check("PUMP keeps units", value == 8'h01 && u == 3'b001, $sformatf("%02h, u %03b", value, u));
        for (int k = 0; k < 10; k++)
            write(TRIM0 + k, 8'he0 | (3 * k + 1));
        for (int k = 0; k < 10; k++) begin
            read(TRIM0 + k, value);
            check($sformatf("TRIM%0d written and driven", k), value == (3 * k + 1) && t[5*k +: 5] == 3 * k + 1,
                  $sformatf("%02h, t %05b", value, t[5*k +: 5]));
        end

        // Read-only status and unused addresses change nothing
        for (int a = 0; a < 16; a++) begin
            read(a, value);
            earlier[a] = value;
        end
        write(STATUS, 8'hff);
        write(4'h4, 8'hff);
        write(4'h5, 8'hff);
        for (int a = 0; a < 16; a++) begin
            read(a, value);
            later[a] = value;
        end
        for (int a = 0; a < 16; a++)
            check($sformatf("address %0h unchanged by writes to STATUS, 4 and 5", a),
                  later[a] == earlier[a] && (a < 4 || a > 5 || later[a] == 8'h00),
                  $sformatf("%02h before, %02h after", earlier[a], later[a]));

        // Preset keeps bus trims with skip_trim and clears them otherwise
        write(CTRL, ENABLE | SKIP_TRIM | (2'b10 << 1));
        run_for(0.5);
        read(TRIM0 + 3, value);
        check("skip_trim keeps the bus trim codes through preset", value == 8'h0a, $sformatf("%02h", value));
        write(CTRL, 8'h00);
        write(CTRL, ENABLE | (2'b10 << 1));
        run_for(0.5);
        read(TRIM0 + 3, value);
        check("preset clears the trim codes", value == 8'h00 && t == '0, $sformatf("%02h", value));
        check("hold on during preset", hold === 1'b1, "");
        write(CTRL, 8'h00);

        // Lose lock once by stopping the divided clock, then clear lost_lock by writing one, and only one
        write(BAND, 8'h02);
        write(CTRL, ENABLE | SKIP_TRIM | BAND_OVERRIDE | (2'b10 << 1));
        wait_status(LOCKED, LOCKED, 60.0, reached);
        check("locked with the forced setting", reached && b == 4'b0010, $sformatf("b %04b", b));
        loop.fb_enable = 1'b0;
        run_for(0.2);
        loop.fb_enable = 1'b1;
        check_status(LOST_LOCK, LOST_LOCK, "lost_lock set by a stopped divided clock");
        write(STATUS, 8'hfd);
        check_status(LOST_LOCK, LOST_LOCK, "writing zero to lost_lock leaves it set");
        write(STATUS, LOST_LOCK);
        check_status(LOST_LOCK, 8'h00, "writing one clears lost_lock");
        write(CTRL, 8'h00);
    endtask

    // Case list
    localparam string CASES = "registers cold_start_24 cold_start_28 cold_start_32 boundary_32_above_0.3 boundary_32_below_0.3 boundary_32_above_4 boundary_32_below_4 boundary_28_above_0.3 boundary_28_below_0.3 boundary_28_above_4 boundary_28_below_4 boundary_24_above_0.3 boundary_24_below_0.3 boundary_24_above_4 boundary_24_below_4 centre_24_8.8 centre_28_8.8 centre_32_8.8 no_band_slow no_band_fast clock_absent_at_enable clock_stopped_in_lock capped_oscillator duty_offset window_edges";

    initial begin
        if ($test$plusargs("list")) begin
            $display("CASES %s", CASES);
            $finish;
        end
        if (!$value$plusargs("case=%s", name)) begin
            $display("ERROR no case given");
            $finish;
        end
        $display("case %s", name);
        if (name == "registers") registers();
        else if (name == "cold_start_24") cold_start(2'b00);
        else if (name == "cold_start_28") cold_start(2'b01);
        else if (name == "cold_start_32") cold_start(2'b10);
        else if (name == "boundary_32_above_0.3") boundary(2'b10, 4'b0010, 4'b0011, 0.003);
        else if (name == "boundary_32_below_0.3") boundary(2'b10, 4'b0010, 4'b0011, -0.003);
        else if (name == "boundary_32_above_4") boundary(2'b10, 4'b0010, 4'b0011, 0.04);
        else if (name == "boundary_32_below_4") boundary(2'b10, 4'b0010, 4'b0011, -0.04);
        else if (name == "boundary_28_above_0.3") boundary(2'b01, 4'b0000, 4'b1111, 0.003);
        else if (name == "boundary_28_below_0.3") boundary(2'b01, 4'b0000, 4'b1111, -0.003);
        else if (name == "boundary_28_above_4") boundary(2'b01, 4'b0000, 4'b1111, 0.04);
        else if (name == "boundary_28_below_4") boundary(2'b01, 4'b0000, 4'b1111, -0.04);
        else if (name == "boundary_24_above_0.3") boundary(2'b00, 4'b1011, 4'b1100, 0.003);
        else if (name == "boundary_24_below_0.3") boundary(2'b00, 4'b1011, 4'b1100, -0.003);
        else if (name == "boundary_24_above_4") boundary(2'b00, 4'b1011, 4'b1100, 0.04);
        else if (name == "boundary_24_below_4") boundary(2'b00, 4'b1011, 4'b1100, -0.04);
        else if (name == "centre_24_8.8") above_centre(2'b00, 4'b1011, 0.088);
        else if (name == "centre_28_8.8") above_centre(2'b01, 4'b1111, 0.088);
        else if (name == "centre_32_8.8") above_centre(2'b10, 4'b0010, 0.088);
        else if (name == "no_band_slow") no_band(2'b10, 0.652);
        else if (name == "no_band_fast") no_band(2'b00, 1.52);
        else if (name == "clock_absent_at_enable") clock_absent_at_enable();
        else if (name == "clock_stopped_in_lock") clock_stopped_in_lock();
        else if (name == "capped_oscillator") capped_oscillator();
        else if (name == "duty_offset") duty_offset();
        else if (name == "window_edges") window_edges();
        else begin
            $display("ERROR unknown case %s", name);
            $finish;
        end
        $display("RESULT %s %s checks=%0d failed=%0d time_us=%.1f", name, (failures == 0 && checks > 0) ? "PASS" : "FAIL",
                 checks, failures, $realtime / 1000.0);
        $finish;
    end
endmodule
