// Ring oscillator and divider model of every band and range setting
`include "constants.vams"
`include "disciplines.vams"

module pll_oscillator_bank(vdda, vddl, vss, vctrl, b0, b1, b2, b3, m0, m1, outp, outn, div, cycles);
inout vdda, vddl, vss, vctrl, b0, b1, b2, b3, m0, m1, outp, outn, div, cycles;
electrical vdda, vddl, vss, vctrl, b0, b1, b2, b3, m0, m1, outp, outn, div, cycles;
electrical phase;

// Frequency of setting k = b3 b2 b1 b0 against vctrl, f = a0 + a1 (v - vref) + a2 (v - vref)^2
parameter real c0_0 = 3.2e9 from (0:inf), c1_0 = 0.8e9, c2_0 = 0.0;
parameter real c0_1 = 3.2e9 from (0:inf), c1_1 = 0.8e9, c2_1 = 0.0;
parameter real c0_2 = 3.2e9 from (0:inf), c1_2 = 0.8e9, c2_2 = 0.0;
parameter real c0_3 = 3.2e9 from (0:inf), c1_3 = 0.8e9, c2_3 = 0.0;
parameter real c0_4 = 3.2e9 from (0:inf), c1_4 = 0.8e9, c2_4 = 0.0;
parameter real c0_5 = 3.2e9 from (0:inf), c1_5 = 0.8e9, c2_5 = 0.0;
parameter real c0_6 = 3.2e9 from (0:inf), c1_6 = 0.8e9, c2_6 = 0.0;
parameter real c0_7 = 3.2e9 from (0:inf), c1_7 = 0.8e9, c2_7 = 0.0;
parameter real c0_8 = 3.2e9 from (0:inf), c1_8 = 0.8e9, c2_8 = 0.0;
parameter real c0_9 = 3.2e9 from (0:inf), c1_9 = 0.8e9, c2_9 = 0.0;
parameter real c0_10 = 3.2e9 from (0:inf), c1_10 = 0.8e9, c2_10 = 0.0;
parameter real c0_11 = 3.2e9 from (0:inf), c1_11 = 0.8e9, c2_11 = 0.0;
parameter real c0_12 = 3.2e9 from (0:inf), c1_12 = 0.8e9, c2_12 = 0.0;
parameter real c0_13 = 3.2e9 from (0:inf), c1_13 = 0.8e9, c2_13 = 0.0;
parameter real c0_14 = 3.2e9 from (0:inf), c1_14 = 0.8e9, c2_14 = 0.0;
parameter real c0_15 = 3.2e9 from (0:inf), c1_15 = 0.8e9, c2_15 = 0.0;

parameter real vref = 1.25;
parameter real vlow = 0.85;
parameter real vhigh = 1.65;
parameter real detune = 0.0;

// Outputs: CML swing and shape, divided clock edge (10 to 90%), start phase in divided cycles
parameter real swing = 0.26 from (0:inf);
parameter real shape = 1.5 from (0:inf);
parameter real rise = 50e-12 from (0:inf);
parameter real start = -0.25;

integer setting, ratio;
real level, a0, a1, a2, v, u, f, a, s, fdiv;

analog begin
    // Read the codes at half the logic supply; m1 m0 = 00, 01, 10, 11 give N = 24, 28, 32, 32 as the counter does
    level = V(vddl, vss) / 2;
    setting = (V(b0, vss) > level) + 2 * (V(b1, vss) > level) + 4 * (V(b2, vss) > level) + 8 * (V(b3, vss) > level);
    ratio = (V(m1, vss) > level) ? 32 : ((V(m0, vss) > level) ? 28 : 24);

    // Select the setting's fit; the logic changes the codes only while hold ties vctrl to vcm
    case (setting)
        0: begin a0 = c0_0; a1 = c1_0; a2 = c2_0; end
        1: begin a0 = c0_1; a1 = c1_1; a2 = c2_1; end
        2: begin a0 = c0_2; a1 = c1_2; a2 = c2_2; end
        3: begin a0 = c0_3; a1 = c1_3; a2 = c2_3; end
        4: begin a0 = c0_4; a1 = c1_4; a2 = c2_4; end
        5: begin a0 = c0_5; a1 = c1_5; a2 = c2_5; end
        6: begin a0 = c0_6; a1 = c1_6; a2 = c2_6; end
        7: begin a0 = c0_7; a1 = c1_7; a2 = c2_7; end
        8: begin a0 = c0_8; a1 = c1_8; a2 = c2_8; end
        9: begin a0 = c0_9; a1 = c1_9; a2 = c2_9; end
        10: begin a0 = c0_10; a1 = c1_10; a2 = c2_10; end
        11: begin a0 = c0_11; a1 = c1_11; a2 = c2_11; end
        12: begin a0 = c0_12; a1 = c1_12; a2 = c2_12; end
        13: begin a0 = c0_13; a1 = c1_13; a2 = c2_13; end
        14: begin a0 = c0_14; a1 = c1_14; a2 = c2_14; end
        15: begin a0 = c0_15; a1 = c1_15; a2 = c2_15; end
    endcase

    // Clamp vctrl to the fitted window and extend the fit by its end slopes
    v = V(vctrl, vss);
    u = min(max(v, vlow), vhigh) - vref;
    f = a0 + a1 * u + a2 * u * u + (a1 + 2 * a2 * u) * (v - vref - u);
    f = max(f * (1 + detune), 0.05 * a0);

    // Integrate the phase in oscillator cycles; it is held at the start through the operating point,
    // where the phase has no DC equation, and is never wrapped, so no event is needed
    I(phase) <+ ddt(1e-9 * V(phase));
    if ($abstime > 0)
        I(phase) <+ -1e-9 * f;
    else
        I(phase) <+ V(phase) - start * ratio;
    V(cycles, vss) <+ V(phase);

    // Shape the CML pair to the measured swing
    a = tanh(shape * sin(`M_TWO_PI * V(phase))) / tanh(shape);
    V(outp, vdda) <+ -swing / 2 + swing / 2 * a;
    V(outn, vdda) <+ -swing / 2 - swing / 2 * a;

    // Shape the divided clock to a stated edge at the present frequency
    fdiv = f / ratio;
    s = 2.1972 / (`M_TWO_PI * fdiv * rise);
    V(div, vss) <+ V(vddl, vss) * (1 + tanh(s * sin(`M_TWO_PI * V(phase) / ratio))) / 2;
end
endmodule
