"""Temperature ramp of the behavioural loop with the control logic, locked at -40 C next to a band boundary"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import fit  # noqa: E402
import logicloop  # noqa: E402
import ringpoints  # noqa: E402
from coldstart import DETECTOR, microseconds  # noqa: E402
from spicerun import Context, SimulationError  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402

RATIO = 32
COLD, HOT = -40.0, 125.0
RAMP_START = 50e-6
RAMP_TIME = 100e-6
HOT_HOLD = 20e-6
STOP = RAMP_START + RAMP_TIME + HOT_HOLD + 1e-6
SETTLED_SPAN = 5e-6
POINT_SPAN = 0.5e-6
HALF_WINDOW = 0.3
REPORT_TEMPERATURES = (-40, -20, 0, 20, 40, 60, 80, 100, 120, 125)

# vctrl range of the pump, over which a lock point is searched on the model's curve
SOLVE_RANGE = (0.3, 2.2)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def curve(fitted, vctrl):
    """The model's frequency: the quadratic inside the window, continued along its end slopes outside."""
    low, high = fitted["window"]
    a0, a1, a2 = fitted["coefficients"]
    u = min(max(vctrl, low), high) - fitted["vref"]
    return a0 + a1 * u + a2 * u * u + (a1 + 2 * a2 * u) * (vctrl - fitted["vref"] - u)


def interpolated(cold, hot, celsius, vctrl):
    weight = (celsius - COLD) / (HOT - COLD)
    return (1 - weight) * curve(cold, vctrl) + weight * curve(hot, vctrl)


def lock_point(cold, hot, celsius, target):
    """vctrl at which the interpolated curve gives the target, by bisection over the pump's range, or None."""
    low, high = SOLVE_RANGE
    if not interpolated(cold, hot, celsius, low) <= target <= interpolated(cold, hot, celsius, high):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if interpolated(cold, hot, celsius, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing_temperature(cold, hot, target, level):
    """The temperature at which the predicted lock vctrl reaches level, or None inside -40 to 125 C."""
    points = [(t, lock_point(cold, hot, t, target)) for t in np.linspace(COLD, HOT, 331)]
    for t, v in points:
        if v is None or v >= level:
            return t
    return None


def choose(ctx, target):
    """Every setting at vcm at -40 C; the setting the band search keeps and its neighbour across the target."""
    _, vcm, _ = fit.window(ctx)
    requests = [(range_bit, band, [vcm], None) for range_bit in fit.RANGES for band in fit.BANDS]
    measured = ringpoints.measure_ring(ctx, requests, temp=COLD)
    centre = {fit.key(m["range"], m["band"]): m["points"][0]["freq"] for m in measured}
    print(f"# every setting at vcm ({vcm:.3f} V), {COLD:g} C (GHz): "
          + " ".join(f"{key} {centre[key] / 1e9:.4f}" for key in sorted(centre, key=logicloop.setting_index)))
    kept = min(centre, key=lambda k: abs(np.log(centre[k] / target)))
    side = [k for k in centre if (centre[k] - target) * (centre[kept] - target) < 0]
    other = min(side, key=lambda k: abs(np.log(centre[k] / target))) if side else None
    return kept, other, centre


def main():
    ctx = Context()
    start = os.times()
    low, vcm, high = fit.window(ctx)
    target = RATIO * logicloop.F_REF
    print(f"# ramp at {ctx.corner} process and {ctx.vdd:g} V, window {low:.3f} to {high:.3f} V, N = {RATIO}, "
          f"target {target / 1e9:.3f} GHz; -40 C until {RAMP_START * 1e6:.0f} us, ramp to 125 C over "
          f"{RAMP_TIME * 1e6:.0f} us, 125 C for {HOT_HOLD * 1e6:.0f} us")

    # Find the setting that the band search keeps at -40 C
    progress("measuring every setting at vcm at -40 C (ring bench sweep)")
    kept, other, centre = choose(ctx, target)
    print(f"# kept at -40 C: {kept} at {centre[kept] / 1e9:.4f} GHz, target "
          f"{100 * (target / centre[kept] - 1):+.2f}% from its vcm frequency")
    if other is not None:
        boundary = np.sqrt(centre[kept] * centre[other])
        print(f"# neighbour across the target: {other} at {centre[other] / 1e9:.4f} GHz; geometric boundary "
              f"{boundary / 1e9:.4f} GHz, target {100 * (target / boundary - 1):+.2f}% from it")

    # Fit the kept setting at -40 C and 125 C, and predict the lock points from the fits
    progress(f"fitting {kept} at -40 C and 125 C (ring bench sweep)")
    fits = fit.temperature_fits(ctx, int(kept[0]), int(kept[1:], 2), temperatures=(COLD, HOT))
    cold, hot = fits[COLD], fits[HOT]
    for celsius, fitted in fits.items():
        print(f"# {kept} at {celsius:g} C: " + "  ".join(f"{p['vctrl']:.3f} V {p['freq'] / 1e9:.4f} GHz"
                                                         for p in fitted["points"]))
    ring_cpu = ctx.cpu_seconds
    v_cold = lock_point(cold, hot, COLD, target)
    v_hot = lock_point(cold, hot, HOT, target)
    if v_cold is None:
        raise SimulationError(f"the kept setting cannot reach {target / 1e9:.3f} GHz at -40 C")
    drift = curve(hot, v_cold) / curve(cold, v_cold) - 1
    print(f"# predicted lock vctrl: {v_cold:.4f} V at -40 C, "
          + ("beyond the pump's range" if v_hot is None else f"{v_hot:.4f} V") + " at 125 C "
          f"(the fit is continued along its end slope above {high:.3f} V); frequency drift at the -40 C lock point "
          f"{100 * drift:+.2f}% from -40 to 125 C")
    limit_temperature = crossing_temperature(cold, hot, target, vcm + HALF_WINDOW)
    print("# predicted vctrl reaches vcm + 0.3 V at "
          + ("no temperature up to 125 C" if limit_temperature is None else f"{limit_temperature:.1f} C"))

    # Measure the pump's charge at the -40 C lock point, the filter and the divider chain, at the corner
    pump = fit.pump_currents(ctx)
    params = {"vdd": ctx.vdd, "vddl": ctx.vddl, "pump": dict(pump, charge=fit.pump_charge(ctx, v_cold)),
              "filter": fit.filter_values(ctx), "divider": fit.divider_delay(ctx, target)}

    # Lock at -40 C with the kept setting forced over the bus, then ramp
    oscillator = logicloop.band_oscillator(cold, hot, RATIO, fit.swing_at(cold, v_cold))
    ramp_end = RAMP_START + RAMP_TIME
    temp = f"pwl(0 {COLD / 100:.4f} {RAMP_START:.6e} {COLD / 100:.4f} {ramp_end:.6e} {HOT / 100:.4f} " \
           f"{STOP:.6e} {HOT / 100:.4f})"
    writes = [(logicloop.BAND, logicloop.setting_index(kept)),
              (logicloop.CTRL, logicloop.control_word(RATIO, logicloop.AUTO_RELOCK | logicloop.BAND_OVERRIDE))]
    progress("running the ramp")
    data, schedule = logicloop.run(ctx, "ramp", params, oscillator, writes, STOP, DETECTOR, temp)
    result = logicloop.summary(data, schedule, ctx.vddl)
    return judge(ctx, data, schedule, result, cold, hot, target, v_cold, v_hot, ring_cpu, start)


def temperature_at(time):
    """The temperature input at a time of the run, in C."""
    return COLD + (HOT - COLD) * min(max((time - RAMP_START) / RAMP_TIME, 0.0), 1.0)


def judge(ctx, data, schedule, result, cold, hot, target, v_cold, v_hot, ring_cpu, start):
    """Print the record and the checks; return the exit code."""
    _, vcm, _ = fit.window(ctx)
    enabled, end = schedule["enabled"], schedule["reads"]
    time, vctrl = data["time"], data["v(vctrl)"]
    first, ever, final = result["first"], result["ever"], result["final"]

    # Lock at -40 C before the ramp
    locked_before = first["locked"] is not None and enabled + first["locked"] < RAMP_START
    trimmed_before = first["trim_done"] is not None and enabled + first["trim_done"] < RAMP_START
    sim_cold = logicloop.window_mean(data, "v(vctrl)", RAMP_START - SETTLED_SPAN, RAMP_START)
    sim_hot = logicloop.window_mean(data, "v(vctrl)", end - SETTLED_SPAN, end)
    ring_cold = logicloop.ring_frequency(data, RAMP_START - SETTLED_SPAN, RAMP_START)
    ring_hot = logicloop.ring_frequency(data, end - SETTLED_SPAN, end)
    print(f"# band {result['band_read']:04b} forced and counted: band_done after {microseconds(first['band_done'])}, "
          f"band_fail {int(ever['band_fail'])}, locked after {microseconds(first['locked'])}, trim_done after "
          f"{microseconds(first['trim_done'])} (ramp starts {(RAMP_START - enabled) * 1e6:.2f} us after enable)")
    print(f"# -40 C: vctrl {sim_cold:.4f} V (fits {v_cold:.4f} V), ring {ring_cold / 1e9:.5f} GHz")
    print(f"# 125 C: vctrl {sim_hot:.4f} V (fits " + ("beyond the pump's range" if v_hot is None else
                                                       f"{v_hot:.4f} V") + f"), ring {ring_hot / 1e9:.5f} GHz")
    print(f"# vctrl moved {sim_hot - sim_cold:+.4f} V from -40 to 125 C"
          + ("" if v_hot is None else f" (fits {v_hot - v_cold:+.4f} V)"))

    # vctrl through the ramp
    print("# temperature (C)  time (us)  vctrl (V)  fits (V)  STATUS")
    status_time, status = result["status_time"], result["status"]
    for celsius in REPORT_TEMPERATURES:
        moment = RAMP_START + (celsius - COLD) / (HOT - COLD) * RAMP_TIME if celsius < HOT else end - POINT_SPAN
        value = logicloop.window_mean(data, "v(vctrl)", moment - POINT_SPAN, moment + POINT_SPAN)
        predicted = lock_point(cold, hot, celsius, target)
        word = int(status[np.argmin(np.abs(status_time - moment))])
        print(f"# {celsius:6.0f}           {moment * 1e6:7.1f}    {value:.4f}     "
              + ("  -   " if predicted is None else f"{predicted:.4f}") + f"    {word:06b}")

    # Window and status during and after the ramp
    during = (time >= RAMP_START) & (time <= end)
    outside = np.nonzero(during & (np.abs(vctrl - vcm) > HALF_WINDOW))[0]
    crossed = None if not outside.size else float(time[outside[0]])
    print(f"# vctrl from the ramp's start to the end: {np.min(vctrl[during]):.4f} to {np.max(vctrl[during]):.4f} V"
          + ("" if crossed is None else f"; leaves vcm +- 0.3 V at {crossed * 1e6:.2f} us, "
             f"{temperature_at(crossed):.1f} C"))
    lost_during = np.nonzero((status_time >= RAMP_START) & (status & 0b10).astype(bool))[0]
    edge_during = np.nonzero((status_time >= RAMP_START) & (status & 0b100000).astype(bool))[0]
    for name, found in (("lost_lock", lost_during), ("vctrl_edge", edge_during)):
        moment = None if not found.size else float(status_time[found[0]])
        print(f"# {name}: " + ("never set" if moment is None else
                               f"first set at {moment * 1e6:.2f} us, {temperature_at(moment):.1f} C"))
    print("# STATUS at the end: " + ", ".join(f"{name} {int(value)}" for name, value in final.items()))

    checks = [("locked and trimmed at -40 C before the ramp", locked_before and trimmed_before),
              ("band_fail clear", not ever["band_fail"]),
              (f"counter code m gives N = {RATIO}", result["ratio_out"] == RATIO),
              (f"vctrl within {vcm - HALF_WINDOW:.2f} to {vcm + HALF_WINDOW:.2f} V (vcm {vcm:.3f} V +- 0.3 V) "
               "through the ramp and at 125 C", crossed is None),
              ("lost_lock clear through the ramp and at 125 C", not lost_during.size and not final["lost_lock"])]
    for name, passed in checks:
        print(f"# {'PASS' if passed else 'FAIL'} {name}")
    passed = all(p for _, p in checks)
    print(f"vctrl_cold_v = {sim_cold:.4f}")
    print(f"vctrl_hot_v = {sim_hot:.4f}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"cpu_s = {ctx.cpu_seconds:.1f}")
    finish = os.times()
    print(f"# wall {finish.elapsed - start.elapsed:.0f} s")
    print(f"ramp: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
