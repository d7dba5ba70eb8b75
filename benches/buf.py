#!/usr/bin/env python3
"""Output buffer, tap buffer and divider block bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from divchain import BIAS, cml_clock, waveforms  # noqa: E402
from ring import seed  # noqa: E402
from pllmeasure import MeasurementError, crossings, duty_cycle, period_mean, rise_time  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402

FREQUENCY = 3.2e9
CYCLES = 12
SETTLE = 4
BLOCK_CYCLES = 24
BLOCK_SETTLE = 6
CODES = tuple(range(-15, 16))

# Ramp of the ring-like source as a share of the period
# The ring's own nodes rise in about 93 ps (10 to 90%) at 3.2 GHz, and a 0.37 ramp behind 400 ohm gives about 95 ps.
RING_EDGE = 0.37


def ring_clock(frequency, positive, negative, duty=0.5, edge=RING_EDGE, delay=0.0):
    """A ring-like CML source: 1 mA steered into 400 ohm loads to vdda, high for duty x period between mid-ramps."""
    period = 1.0 / frequency
    rise = edge * period
    # Pull the current from the positive side while it is low
    width = (1 - duty) * period - rise
    if width <= 0 or duty * period - rise <= 0:
        raise SimulationError(f"a {duty:.2f} duty leaves no flat top for {edge:.2f} ramps")
    return f"""
* clock source, 400 ohm to vdda, {frequency / 1e9:.3f} GHz, {100 * duty:.1f}% duty
rsrc{positive} vdda {positive} 400
rsrc{negative} vdda {negative} 400
csrc{positive} {positive} vss 20f
csrc{negative} {negative} vss 20f
isrc{positive} {positive} vss pulse(0 1m {delay:.6e} {rise:.6e} {rise:.6e} {width:.6e} {period:.6e})
isrc{negative} {negative} vss pulse(1m 0 {delay:.6e} {rise:.6e} {rise:.6e} {width:.6e} {period:.6e})
"""


def code_drive(index, code, sign=None):
    """Trim bits for one buffer, each from a bench source through a kit inverter on vddl.

    The sign bit t4 is 1 for code zero and above, as the logic sets it, unless sign is given.
    """
    sign = (1 if code >= 0 else 0) if sign is None else sign
    bits = [(abs(code) >> bit) & 1 for bit in range(4)] + [sign]
    lines = []
    for bit, value in enumerate(bits):
        lines.append(f"vcode{index}_{bit} code{index}_{bit}n vss {{vddl*{1 - value}}}")
        lines.append(f"xcode{index}_{bit} t{index}_{bit} code{index}_{bit}n vddl vss sg13g2_inv_1")
    return "\n".join(lines)


def buffer_lines(index, duty=0.5):
    """One buffer at its own trim inputs with its selector copy, driven by its own ring-like source."""
    trims = " ".join(f"t{index}_{bit}" for bit in range(5))
    return "\n".join([ring_clock(FREQUENCY, f"in{index}p", f"in{index}n", duty),
                      f"xbuf{index} vdda vss in{index}p in{index}n out{index}p out{index}n vbn {trims} buf",
                      f"xsel{index} vdda vss out{index}p out{index}n selector"])


def trim_deck(ctx):
    """Every code from -15 to +15, and code zero with the sign bit low, each buffer on its own source."""
    period = 1.0 / FREQUENCY
    step = period / 200
    parts = ["vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", "vss vss 0 0", BIAS, seed(ctx)]
    for index, code in enumerate(CODES):
        parts.append(code_drive(index, code))
        parts.append(buffer_lines(index))
    low_zero = len(CODES)
    parts.append(code_drive(low_zero, 0, sign=0))
    parts.append(buffer_lines(low_zero))
    vectors = " ".join(f"v(out{index}p) v(out{index}n)" for index in range(len(CODES) + 1))
    parts.append(f"""
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {CYCLES * period:.6e} 0 {step:.6e}
wrdata trim.dat v(in0p) v(in0n) {vectors}
.endc
""")
    return ctx.deck("Buffer duty trim", "\n".join(parts), includes=["benches/selector.spice"])


def block_deck(ctx):
    """Buffer, tap buffers with both loads, and the divider chain, each on its own supply."""
    period = 1.0 / FREQUENCY
    step = period / 200
    body = f"""
vdda vdda 0 {{vdd}}
vddl vddl 0 {{vddl}}
vss vss 0 0
{BIAS}
{cml_clock(FREQUENCY, "inp", "inn")}
{code_drive(0, 0)}
* supplies, one a block
vsbuf sbuf 0 {{vdd}}
vstap0 stap0 0 {{vdd}}
vstap1 stap1 0 {{vdd}}
vsdiv1 sdiv1 0 {{vdd}}
vsdiv2 sdiv2 0 {{vdd}}
vsload sload 0 {{vdd}}
vsconv sconv 0 {{vdd}}
vslconv slconv 0 {{vddl}}

* blocks on one ring-like node pair
xbuf sbuf vss inp inn bufp bufn vbn t0_0 t0_1 t0_2 t0_3 t0_4 buf
xsel vdda vss bufp bufn selector
xtap0 stap0 vss inp inn ck0p ck0n vbn tapbuf
xdiv1 sdiv1 vss ck0p ck0n q1p q1n vbn div2
xdiv2 sdiv2 vss q1p q1n q2p q2n vbn div2
xconv sconv slconv vss q2p q2n out vbn cml2cmos
xload1 load1 out vddl vss sg13g2_inv_1
xload2 load2 out vddl vss sg13g2_inv_1
xtap1 stap1 vss inp inn ck1p ck1n vbn tapbuf
xdload sload vss ck1p ck1n vbn divload

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.6e} {BLOCK_CYCLES * period:.6e} 0 {step:.6e}
wrdata blocks.dat v(inp) v(inn) v(bufp) v(bufn) v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(out) i(vsbuf) i(vstap0) i(vstap1) i(vsdiv1) i(vsdiv2) i(vsload) i(vsconv) i(vslconv)
.endc
"""
    return ctx.deck("Buffer and divider blocks", body, includes=["benches/selector.spice"])


def delay(time, source, output, start):
    """Mean delay from each rising crossing of source to the next rising crossing of output."""
    before = crossings(time, source, 0.0)
    after = crossings(time, output, 0.0)
    before = before[before >= start]
    following = np.searchsorted(after, before)
    inside = following < after.size
    return float(np.mean(after[following[inside]] - before[inside]))


def main():
    ctx = Context()
    period = 1.0 / FREQUENCY
    start = SETTLE * period

    # Sweep the trim code
    print(f"buffer trim sweep at {ctx.corner}, codes {CODES[0]} to {CODES[-1]} and zero with t4 low",
          file=sys.stderr, flush=True)
    ctx.run("trim", trim_deck(ctx))
    table = waveforms(ctx.folder / "trim.dat")
    time = table["time"]
    stop = CYCLES * period
    count = len(CODES) + 1
    duty = np.array([duty_cycle(time, table[f"v(out{index}p)"], table[f"v(out{index}n)"], start, stop)
                     for index in range(count)])
    mean = np.array([period_mean(time, table[f"v(out{index}p)"], table[f"v(out{index}n)"], start, stop)
                     for index in range(count)])
    source_edge = rise_time(time, table["v(in0p)"], start, stop)
    for code, value, level in zip(CODES, duty, mean):
        print(f"  code {code:+3d}: duty {value:.3f} %, mean of outp - outn {1e3 * level:+.2f} mV",
              file=sys.stderr, flush=True)
    print(f"  code  -0 (t4 low): duty {duty[-1]:.3f} %, mean {1e3 * mean[-1]:+.2f} mV", file=sys.stderr, flush=True)

    # Steps per code, the carries and the sign change included
    codes = np.array(CODES)
    duty, low_zero = duty[:-1], duty[-1]
    mean = mean[:-1]
    steps = np.diff(duty)
    mean_steps = np.diff(mean)
    untrimmed = duty[list(CODES).index(0)]
    mean_step = (duty[-1] - duty[0]) / (codes[-1] - codes[0])
    print(f"  steps {steps.min():.3f} to {steps.max():.3f} % a code, {1e3 * mean_steps.min():.2f} to "
          f"{1e3 * mean_steps.max():.2f} mV a code; source edge {source_edge * 1e12:.1f} ps",
          file=sys.stderr, flush=True)

    # Run the blocks together
    print(f"block delays and currents at {ctx.corner}", file=sys.stderr, flush=True)
    ctx.run("blocks", block_deck(ctx))
    table = waveforms(ctx.folder / "blocks.dat")
    time = table["time"]
    start = BLOCK_SETTLE * period
    stop = BLOCK_CYCLES * period
    source = table["v(inp)"] - table["v(inn)"]
    buffer_delay = delay(time, source, table["v(bufp)"] - table["v(bufn)"], start)
    tap_delay = delay(time, source, table["v(ck0p)"] - table["v(ck0n)"], start)
    dummy_delay = delay(time, source, table["v(ck1p)"] - table["v(ck1n)"], start)
    inside = (time >= start) & (time <= stop)

    def current(name):
        return -float(np.trapezoid(table[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    figure("untrim_duty_pct", untrimmed)
    figure("trim_low_pct", duty[0] - untrimmed)
    figure("trim_high_pct", duty[-1] - untrimmed)
    figure("trim_step_pct", mean_step)
    figure("trim_step_min_pct", steps.min())
    figure("trim_step_max_pct", steps.max())
    figure("trim_monotonic", 1.0 if np.all(steps > 0) and np.all(mean_steps > 0) else 0.0)
    figure("zero_sign_diff_pct", untrimmed - low_zero)
    figure("mean_step_mv", 1e3 * (mean[-1] - mean[0]) / (codes[-1] - codes[0]))
    figure("mean_step_min_mv", 1e3 * mean_steps.min())
    figure("mean_step_max_mv", 1e3 * mean_steps.max())
    figure("source_edge_ps", source_edge * 1e12)
    figure("buf_delay_ps", buffer_delay * 1e12)
    figure("tapbuf_delay_ps", tap_delay * 1e12)
    figure("tapbuf_dummy_delay_ps", dummy_delay * 1e12)
    figure("buf_swing_mv", 1e3 * np.ptp(table["v(bufp)"][inside]))
    figure("tapbuf_swing_mv", 1e3 * np.ptp(table["v(ck0p)"][inside]))
    figure("buf_ma", current("i(vsbuf)") * 1e3)
    figure("tapbuf_ma", current("i(vstap0)") * 1e3)
    figure("div2_first_ma", current("i(vsdiv1)") * 1e3)
    figure("div2_second_ma", current("i(vsdiv2)") * 1e3)
    figure("divload_ma", current("i(vsload)") * 1e3)
    figure("cml2cmos_vdda_ma", current("i(vsconv)") * 1e3)
    figure("cml2cmos_vddl_ma", current("i(vslconv)") * 1e3)
    print(f"CPU {ctx.cpu_seconds:.1f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"buf: {failure}", file=sys.stderr)
        sys.exit(1)
