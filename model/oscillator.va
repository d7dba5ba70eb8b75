// Ring oscillator and divider model

`include "constants.vams"
`include "disciplines.vams"

module pll_oscillator(vdda, vddl, vss, vctrl, temp, outp, outn, div, cycles);
inout vdda, vddl, vss, vctrl, temp, outp, outn, div, cycles;
electrical vdda, vddl, vss, vctrl, temp, outp, outn, div, cycles;
electrical phase;

// Frequency against vctrl, f = a0 + a1 (v - vref) + a2 (v - vref)^2, fitted at tcold and thot
parameter real c0 = 3.2e9 from (0:inf);
parameter real c1 = 0.8e9;
parameter real c2 = 0.0;
parameter real h0 = 3.2e9 from (0:inf);
parameter real h1 = 0.8e9;
parameter real h2 = 0.0;
parameter real tcold = -40.0;
parameter real thot = 125.0;
parameter real vref = 1.25;
parameter real vlow = 0.85;
parameter real vhigh = 1.65;
parameter real detune = 0.0;

// Outputs: CML swing and shape, divide ratio, divided clock edge (10 to 90%)
parameter real swing = 0.26 from (0:inf);
parameter real shape = 1.5 from (0:inf);
parameter integer ratio = 32 from [1:inf);
parameter real rise = 50e-12 from (0:inf);
parameter real start = -0.25;

real weight, v, u, slope_low, slope_high, f_cold, f_hot, f, a, s, fdiv;

analog begin
    // Clamp vctrl to the fitted window and extend the fit by its end slopes
    v = V(vctrl, vss);
    u = v - vref;
    if (v < vlow) begin
        u = vlow - vref;
        slope_low = c1 + 2 * c2 * u;
        f_cold = c0 + c1 * u + c2 * u * u + slope_low * (v - vlow);
        slope_low = h1 + 2 * h2 * u;
        f_hot = h0 + h1 * u + h2 * u * u + slope_low * (v - vlow);
    end else if (v > vhigh) begin
        u = vhigh - vref;
        slope_high = c1 + 2 * c2 * u;
        f_cold = c0 + c1 * u + c2 * u * u + slope_high * (v - vhigh);
        slope_high = h1 + 2 * h2 * u;
        f_hot = h0 + h1 * u + h2 * u * u + slope_high * (v - vhigh);
    end else begin
        f_cold = c0 + c1 * u + c2 * u * u;
        f_hot = h0 + h1 * u + h2 * u * u;
    end

    // Interpolate in temperature, 1 V on temp for 100 C
    weight = (100 * V(temp, vss) - tcold) / (thot - tcold);
    f = (1 - weight) * f_cold + weight * f_hot;
    f = max(f * (1 + detune), 0.05 * c0);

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
