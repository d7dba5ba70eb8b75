"""Model bench: loop bandwidth and margin over bands and ratios, a step of the behavioural loop, jitter"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

# Take the loop equations before anything else, because the transistor loop bench is also a module named loop
import loop  # noqa: E402
import behaviour  # noqa: E402
import fit  # noqa: E402
import jitter  # noqa: E402
from spicerun import Context, SimulationError, figure  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402

RATIOS = (24, 28, 32)
CHECK_RATIO = 32
STEP = 300e-12
START_ERROR = 300e-12
CHECK_STOP = 4e-6
CHECK_AFTER = 2e-6
SETTLE_SHARE = 0.1


def jitter_figures(ctx, case, preset, swing, params):
    """Random jitter from the jitter budget, and each source's share, as figures."""
    found = jitter.budget(ctx, case, preset, swing, params)
    for name, value in found["parts_ps"].items():
        figure(f"rj_{name.replace(' ', '_')}_ps", value)
    figure("kvbn_ghz_per_v", found["kvbn"] / 1e9)
    figure("rj_cpu_s", found["cpu_s"])
    figure("rj_ps", found["rj_ps"])


def check_equations():
    if Path(loop.__file__).resolve() != ROOT / "model/loop.py":
        raise SimulationError(f"the loop equations came from {loop.__file__}, not model/loop.py")


def response_figures(response):
    """Overshoot past zero (share of the step) and the cycles until the error stays within 10% of the step."""
    outside = np.nonzero(np.abs(response) > SETTLE_SHARE)[0]
    if outside.size and outside[-1] == response.size - 1:
        raise MeasurementError("the step response is not within 10% of the step by the end of the run")
    return float(max(np.max(response), 0.0)), int(outside[-1] + 1 if outside.size else 0)


def step_check(ctx, params, fitted, vctrl):
    """The behavioural loop's response to a 300 ps reference step against the linear model's, at one band."""
    setting = (fitted["range"], fitted["band"])
    print(f"# step check: band {fit.key(*setting)} at {vctrl:.4f} V, N = {CHECK_RATIO}", flush=True)
    run = behaviour.simulate(ctx, params, setting, vctrl, START_ERROR, CHECK_STOP, step_s=STEP, step_at="settled",
                             ratio=CHECK_RATIO, after_step_s=CHECK_AFTER, name="model_step")
    k = run["step_index"]
    length = run["unstepped"].size

    # Take the run without the step away, so the tail of the first settling does not count
    behavioural = (run["errors"][k:length] - run["unstepped"][k:length]) / STEP
    elapsed = run["times"][k:length] - run["times"][k]

    # Linear model with the behavioural loop's own parameters
    up, dn, _ = behaviour.pump_values(params, vctrl)
    case = loop.Loop((up + dn) / 2, fit.slope(fitted["coefficients"], fitted["vref"], vctrl), CHECK_RATIO,
                     params["filter"]["r1"], params["filter"]["c1"], params["filter"]["c2"],
                     delay=params["divider"]["delay"])
    linear = loop.step_error(case, elapsed)

    over_b, settle_b = response_figures(behavioural)
    over_l, settle_l = response_figures(linear)
    print(f"# step check: settled at edge {k} ({run['step_time'] * 1e6:.3f} us), slope before "
          f"{run['slope_before'] * 1e12:+.3f} ps a cycle", flush=True)
    print("# cycle  behavioural  linear  (share of the step)")
    for index in list(range(0, 10)) + list(range(10, behavioural.size, 10)):
        print(f"# {index:4d}  {behavioural[index]:+.4f}  {linear[index]:+.4f}")
    np.savetxt(ctx.folder / "model_step.txt", np.column_stack([elapsed, behavioural, linear]),
               header="time_after_step behavioural linear")
    return {"over_b": over_b, "over_l": over_l, "settle_b": settle_b, "settle_l": settle_l,
            "whole": float(np.max(np.abs(behavioural - linear))), "slope_before": run["slope_before"]}


def main():
    check_equations()
    ctx = Context()
    low, vcm, high = fit.window(ctx)
    print(f"# model bench at {ctx.corner}: {ctx.temp:g} C, vdda {ctx.vdd:g} V, window {low:.3f} to {high:.3f} V",
          flush=True)

    # Measure every band that can hold a ratio
    survey = fit.Survey(ctx, [n * fit.F_REF for n in RATIOS]).run()
    holding = {n: survey.holding(n * fit.F_REF) for n in RATIOS}
    for n in RATIOS:
        if not holding[n]:
            raise SimulationError(f"no band holds {n * fit.F_REF / 1e9:.1f} GHz inside the window at {ctx.corner}")
    chosen = {n: fit.search_choice(holding[n], n * fit.F_REF) for n in RATIOS}

    # Measure the pump, detector, filter and divider chain at the check point
    check_band, check_vctrl = chosen[CHECK_RATIO]
    bands = {fit.key(r, b): fitted for (r, b), fitted in survey.full.items()}
    params = fit.parts(ctx, bands, check_vctrl, CHECK_RATIO * fit.F_REF)
    (ctx.folder / "model_params.json").write_text(json.dumps(params, indent=1))
    charge = params["pump"]["charge"]
    filt = params["filter"]
    print(f"# pump at {charge['vctrl']:.3f} V: charge gain {charge['gain'] * 1e6:.1f} uA, UP and DN "
          f"{fit.current_at(params['pump'], charge['vctrl'])[0] * 1e6:.1f} and "
          f"{fit.current_at(params['pump'], charge['vctrl'])[1] * 1e6:.1f} uA, zero charge at fb "
          f"{charge['offset'] * 1e12:+.2f} ps, overlap {charge['overlap'] * 1e9:.3f} ns", flush=True)
    print(f"# filter: R1 {filt['r1']:.1f} Ohm, C1 {filt['c1'] * 1e12:.2f} pF, C2 {filt['c2'] * 1e12:.3f} pF; "
          f"divider chain delay {params['divider']['delay'] * 1e12:.0f} ps", flush=True)
    figure("icp_gain_ua", charge["gain"] * 1e6)
    figure("reset_overlap_ns", charge["overlap"] * 1e9)
    figure("pump_offset_ps", charge["offset"] * 1e12)
    figure("r1_ohm", filt["r1"])
    figure("c1_pf", filt["c1"] * 1e12)
    figure("c2_pf", filt["c2"] * 1e12)
    figure("divider_delay_ps", params["divider"]["delay"] * 1e12)

    # Bandwidth and margin in every band that can hold each ratio
    print("# N  b3b2b1b0  vctrl (V)  Kvco (GHz/V)  Icp (uA)  crossover (MHz)  bandwidth (MHz)  margin (deg)  "
          "bandwidth at DC current (MHz)")
    widths, margins, cases = [], [], {}
    for n in RATIOS:
        for fitted, vctrl in holding[n]:
            kvco = fit.slope(fitted["coefficients"], fitted["vref"], vctrl)
            icp = fit.pump_gain(params, vctrl)
            case = loop.Loop(icp, kvco, n, filt["r1"], filt["c1"], filt["c2"], delay=params["divider"]["delay"])
            dc = loop.Loop(sum(fit.current_at(params["pump"], vctrl)) / 2, kvco, n, filt["r1"], filt["c1"],
                           filt["c2"], delay=params["divider"]["delay"])
            width, margin = loop.bandwidth(case), loop.phase_margin(case)
            widths.append(width)
            margins.append(margin)
            setting = (fitted["range"], fitted["band"])
            cases[(n, setting)] = case
            mark = "  (search)" if fitted is chosen[n][0] else ""
            print(f"# {n}  {fit.key(*setting)}  {vctrl:.4f}  {kvco / 1e9:.4f}  {icp * 1e6:.1f}  "
                  f"{loop.crossover(case) / 1e6:.3f}  {width / 1e6:.3f}  {margin:.2f}  "
                  f"{loop.bandwidth(dc) / 1e6:.3f}{mark}", flush=True)
    figure("bands_counted", len(widths))
    figure("bw_min_mhz", min(widths) / 1e6)
    figure("bw_max_mhz", max(widths) / 1e6)
    figure("pm_min_deg", min(margins))

    # Bandwidth at each ratio in the band that the search keeps
    searched = []
    for n in RATIOS:
        fitted, vctrl = chosen[n]
        width = loop.bandwidth(cases[(n, (fitted["range"], fitted["band"]))])
        searched.append(width)
        figure(f"vlock_{n * 100 // 1000}g{n * 100 % 1000 // 100}_v", vctrl)
        figure(f"bw_{n * 100 // 1000}g{n * 100 % 1000 // 100}_mhz", width / 1e6)
    figure("bw_ratio_spread_pct", 100 * (max(searched) / min(searched) - 1))

    # Step of the behavioural loop against the linear model
    check = step_check(ctx, params, check_band, check_vctrl)
    figure("step_overshoot_behavioural_pct", 100 * check["over_b"])
    figure("step_overshoot_linear_pct", 100 * check["over_l"])
    figure("step_settle_behavioural_cycles", check["settle_b"])
    figure("step_settle_linear_cycles", check["settle_l"])
    figure("step_whole_diff_pct", 100 * check["whole"])
    figure("model_step_check_pct", max(100 * abs(check["over_b"] - check["over_l"]),
                                       100 * abs(check["settle_b"] - check["settle_l"]) / check["settle_l"]))

    # Jitter at 3.2 GHz in the band that the search keeps
    preset = {"range": check_band["range"], "band": check_band["band"], "vctrl": check_vctrl}
    case = cases[(CHECK_RATIO, (check_band["range"], check_band["band"]))]
    jitter_figures(ctx, case, preset, fit.swing_at(check_band, check_vctrl), params)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
