"""TSPC counter bench: division ratio at each code"""
import sys

import numpy as np

from spicerun import Context, SimulationError, figure, read_table
from pllmeasure import MeasurementError

RATIOS = {6: (0, 0), 7: (1, 0), 8: (0, 1)}
CLOCKS = {"highest": 1.3e9, "lowest": 0.45e9}
CYCLES = 40
SETTLE = 12
RAMP = 1e-9
# Largest time step, a share of the clock period; the simulator takes smaller ones at the edges
STEPS_PER_PERIOD = 25


def rising(time, wave, level):
    """Times where wave crosses level upwards, linearly interpolated."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def body(ctx, frequency):
    period = 1 / frequency
    edge = min(80e-12, 0.1 * period)
    # Ramp the supplies from zero, because the operating point of the dynamic counters fails at some corners
    lines = [f"vdd vddl 0 pwl(0 0 {RAMP} {ctx.vddl})",
             f"vload vload 0 pwl(0 0 {RAMP} {ctx.vddl})",
             "* Drive the clock through a source impedance",
             f"vclk src 0 pulse(0 {ctx.vddl} {period / 2} {edge} {edge} {period / 2 - edge} {period})",
             "rclk src clk 200"]
    for ratio, (m0, m1) in RATIOS.items():
        lines += [f"* Counter at ratio {ratio}, codes through kit inverters",
                  f"vm0_{ratio} m0s{ratio} 0 {(1 - m0) * ctx.vddl}",
                  f"vm1_{ratio} m1s{ratio} 0 {(1 - m1) * ctx.vddl}",
                  f"xim0_{ratio} m0_{ratio} m0s{ratio} vddl 0 sg13g2_inv_1",
                  f"xim1_{ratio} m1_{ratio} m1s{ratio} vddl 0 sg13g2_inv_1",
                  f"xc{ratio} vddl 0 clk m0_{ratio} m1_{ratio} out{ratio} tspc",
                  "* Load as the top level does: the detector's input stage and flop, the logic's inverter, the wire",
                  f"xd{ratio} vload 0 out{ratio} clk{ratio} pfd_input",
                  f"xf{ratio} q{ratio} clk{ratio} vload vload vload 0 sg13g2_dfrbpq_1",
                  f"xl{ratio} load{ratio} out{ratio} vload 0 sg13g2_inv_1",
                  f"cw{ratio} out{ratio} 0 10f $ wire estimate of the top level"]
    lines += [".options method=trap",
              ".control",
              f"tran {period / STEPS_PER_PERIOD} {CYCLES * period}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata tspc_{int(frequency / 1e6)}.txt v(clk) v(out6) v(out7) v(out8) i(vdd)",
              ".endc"]
    return "\n".join(lines)


def main():
    ctx = Context()
    worst = 0
    for label, frequency in CLOCKS.items():
        name = f"tspc_{int(frequency / 1e6)}"
        ctx.run(name, ctx.deck(f"TSPC counter at {frequency / 1e9:.2f} GHz", body(ctx, frequency)))
        table = read_table(ctx.folder / f"{name}.txt")
        time = table["time"]
        clock = rising(time, table["v(clk)"], ctx.vddl / 2)
        if label == "highest":
            keep = time > SETTLE / frequency
            supply = -np.trapezoid(table["i(vdd)"][keep], time[keep]) / (time[-1] - time[keep][0]) / len(RATIOS)
            figure("vddl_ua_each", supply * 1e6)
        for ratio in RATIOS:
            edges = rising(time, table[f"v(out{ratio})"], ctx.vddl / 2)
            edges = edges[edges > SETTLE / frequency]
            if len(edges) < 3:
                raise SimulationError(f"ratio {ratio} at {frequency / 1e9:.2f} GHz: only {len(edges)} output edges")
            counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(edges[:-1], edges[1:])]
            print(f"ratio {ratio} at {frequency / 1e9:.2f} GHz: clock counts {counts}", flush=True)
            worst = max(worst, max(abs(count - ratio) for count in counts))
            if label == "highest":
                figure(f"count_ratio{ratio}", float(np.mean(counts)))
    figure("count_error", float(worst))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
