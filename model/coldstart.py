"""Cold start of the behavioural loop with the control logic at the corner"""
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
from spicerun import Context, SimulationError  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402

RATIOS = (24, 28, 32)
STOP = 100e-6
LOCK_SPAN = 2e-6
VCTRL_LIMIT = 0.2

# Behavioural detector: stated duty errors of the ten buffers at code 0, the buffer bench's mean trim step at tt
# in duty and in volts of the filtered outp - outn that the comparator sees, and the trip points in swap states 0
# and 1 of mismatch seed 1 of the detector at tt (make dutydet-mismatch)
DETECTOR = {"errors": [0.008, -0.011, 0.015, -0.004, 0.002, -0.016, 0.010, -0.007, 0.005, -0.013],
            "step": 0.00484, "gain": 2.98e-3, "trips": (1.33e-3, -1.21e-3)}


def progress(text):
    print(text, file=sys.stderr, flush=True)


def measure_bank(ctx):
    """All 16 settings at the window's ends and centre in one sweep of the ring bench, fitted."""
    controls = list(fit.window(ctx))
    requests = [(range_bit, band, controls, None) for range_bit in fit.RANGES for band in fit.BANDS]
    measured = ringpoints.measure_ring(ctx, requests)
    fits = {fit.key(m["range"], m["band"]): fit.band_fit(ctx, m) for m in measured}
    print("# setting  f at " + "  ".join(f"{v:.3f} V" for v in controls) + " (GHz)")
    for key in sorted(fits, key=logicloop.setting_index):
        print(f"# {key}     " + "  ".join(f"{p['freq'] / 1e9:7.4f}" for p in fits[key]["points"]))
    return fits


def nearest(fits, target):
    """The setting whose vcm frequency is nearest the target in log terms, and its lock vctrl or None."""
    key = min(fits, key=lambda k: abs(np.log(fits[k]["coefficients"][0] / target)))
    return key, fit.holds(fits[key], target)


def duty_after(codes):
    """Each phase's duty error after trim (fraction), and its distance in trim codes from the level that the
    averaged detector reads as 50%, both as the detector model computes them."""
    values = [logicloop.trim_value(code) for code in codes]
    errors = [DETECTOR["errors"][k] + DETECTOR["step"] * value for k, value in enumerate(values)]
    centre = 0.5 * (DETECTOR["trips"][0] + DETECTOR["trips"][1])
    levels = [logicloop.DUTY_VOLTS * DETECTOR["errors"][k] + DETECTOR["gain"] * value for k, value in enumerate(values)]
    return errors, [(level - centre) / DETECTOR["gain"] for level in levels]


def microseconds(value):
    return "never" if value is None else f"{value * 1e6:.2f} us"


def judge(ctx, ratio, result, data, schedule):
    """Print one run's figures and checks; return (passed, row of the summary)."""
    _, vcm, _ = fit.window(ctx)
    end = schedule["reads"]
    vlock = logicloop.window_mean(data, "v(vctrl)", end - LOCK_SPAN, end)
    ring = logicloop.ring_frequency(data, end - LOCK_SPAN, end)
    errors, steps = duty_after(result["trims_read"])
    final, first = result["final"], result["first"]
    trim_time = first["trim_done"]
    checks = [
        ("locked set at the end", final["locked"]),
        ("trim_done set at the end", final["trim_done"]),
        ("band_fail clear", not result["ever"]["band_fail"]),
        (f"lock vctrl within {VCTRL_LIMIT} V of vcm ({vcm:.3f} V)", abs(vlock - vcm) <= VCTRL_LIMIT),
        ("lost_lock never set", not result["ever"]["lost_lock"]),
        (f"counter code m gives N = {ratio}", result["ratio_out"] == ratio),
        ("every phase within one trim step of the detector's 50%",
         all(abs(s) <= 1 + 1e-9 for s in steps))]
    print(f"# N = {ratio}: band found {result['band_read']:04b} (b outputs {result['band_out']:04b}), "
          f"band_fail {int(final['band_fail'])}, band_done after {microseconds(first['band_done'])}, "
          f"locked after {microseconds(first['locked'])}")
    print(f"# N = {ratio}: lock vctrl {vlock:.4f} V ({vlock - vcm:+.4f} V from vcm), ring {ring / 1e9:.5f} GHz "
          f"against {ratio * logicloop.F_REF / 1e9:.3f} GHz, trim_done {int(final['trim_done'])} after "
          f"{microseconds(trim_time)}, vctrl_edge {int(final['vctrl_edge'])}")
    for k, code in enumerate(result["trims_read"]):
        print(f"# N = {ratio}: phase {k} code {code:05b} ({logicloop.trim_value(code):+d}), duty error "
              f"{100 * DETECTOR['errors'][k]:+.2f}% at code 0, {100 * errors[k]:+.3f}% after trim, "
              f"{steps[k]:+.2f} steps from the detector's 50%")
    for name, passed in checks:
        print(f"# N = {ratio}: {'PASS' if passed else 'FAIL'} {name}")
    passed = all(p for _, p in checks)
    print(f"coldstart_{ratio}: {'PASS' if passed else 'FAIL'}", flush=True)
    row = {"ratio": ratio, "band": f"{result['band_read']:04b}", "band_fail": int(final["band_fail"]),
           "band_done_us": first["band_done"], "locked_us": first["locked"], "vlock": vlock,
           "trim_done": int(final["trim_done"]), "trim_us": trim_time, "codes": result["trims_read"],
           "worst_steps": max(abs(s) for s in steps), "passed": passed}
    return passed, row


def main():
    ctx = Context()
    start = os.times()
    low, vcm, high = fit.window(ctx)
    print(f"# cold start at {ctx.corner}, {ctx.temp:g} C, vdda {ctx.vdd:g} V, window {low:.3f} to {high:.3f} V, "
          f"stop {STOP * 1e6:.0f} us a run")
    print("# detector: duty errors " + " ".join(f"{100 * e:+.1f}%" for e in DETECTOR["errors"])
          + f", step {100 * DETECTOR['step']:.3f}% and {1e3 * DETECTOR['gain']:.2f} mV a code, trip points {1e3 * DETECTOR['trips'][0]:+.2f} / "
          f"{1e3 * DETECTOR['trips'][1]:+.2f} mV")

    # Measure the ring, the pump and the filter once
    progress("measuring all 16 settings of the ring (ring bench sweep, about 15 to 25 CPU-minutes)")
    fits = measure_bank(ctx)
    ring_cpu = ctx.cpu_seconds
    pump = fit.pump_currents(ctx)
    filt = fit.filter_values(ctx)

    rows, verdicts = [], []
    for ratio in RATIOS:
        target = ratio * logicloop.F_REF
        key, vlock = nearest(fits, target)
        print(f"# N = {ratio}: nearest setting from the fits {key}, lock vctrl there "
              + ("outside the window" if vlock is None else f"{vlock:.4f} V"))

        # Measure the pump's charge at the predicted lock point and the divider chain at the target
        charge = fit.pump_charge(ctx, vcm if vlock is None else vlock)
        params = {"vdd": ctx.vdd, "vddl": ctx.vddl, "pump": dict(pump, charge=charge), "filter": filt,
                  "divider": fit.divider_delay(ctx, target)}
        oscillator = logicloop.bank_oscillator(fits, fit.swing_at(fits[key], vcm))
        progress(f"running the cold start at N = {ratio}")
        data, schedule = logicloop.run(ctx, f"coldstart_{ratio}", params, oscillator,
                                       [(logicloop.CTRL, logicloop.control_word(ratio))], STOP, DETECTOR,
                                       ctx.temp / 100)
        result = logicloop.summary(data, schedule, ctx.vddl)
        passed, row = judge(ctx, ratio, result, data, schedule)
        rows.append(row)
        verdicts.append(passed)

    print("# N  band  band_fail  band_done  locked    lock vctrl  trim_done  trim time  worst phase (steps)  verdict")
    for row in rows:
        print(f"# {row['ratio']}  {row['band']}  {row['band_fail']}          {microseconds(row['band_done_us']):9s}  "
              f"{microseconds(row['locked_us']):9s} {row['vlock']:.4f} V    {row['trim_done']}          "
              f"{microseconds(row['trim_us']):9s}  {row['worst_steps']:.2f}                 "
              f"{'PASS' if row['passed'] else 'FAIL'}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"cpu_s = {ctx.cpu_seconds:.1f}")
    end = os.times()
    print(f"# wall {end.elapsed - start.elapsed:.0f} s")
    print(f"coldstart: {'PASS' if all(verdicts) else 'FAIL'}")
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        sys.exit(1)
