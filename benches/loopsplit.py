"""Closed loop in two runs: settling with the fitted oscillator, ten cycles on transistors"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import pllmeasure  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import behaviour  # noqa: E402
import fit  # noqa: E402
import ring  # noqa: E402
from spicerun import ROOT, Context, SimulationError, figure  # noqa: E402

CHECK_CYCLES = 10
END_MARGIN = 1e-9

# Hold of the ten cycles before their release
# The devices start at ambient and their self-heating slows the ring by about 0.03% up to some 30 ns, as much as
# the first pump pulse's correction in the first cycle, so the deck holds the preset until then.
CYCLES_SETTLE = 30e-9
PARKED = 12
SETTLE_EDGES = 2
FREE = 1e-9
SETTLE_MAX_STEP = 0.2e-9
WITHIN = 20e-12
DETUNE = 0.003

# Typical band step and range ratio, only to choose which setting to measure next
BAND_STEP = 1.062
RANGE_RATIO = 1.46
SEARCH_LIMIT = 5
REFINE_LIMIT = 3
REFINE_TOLERANCE = 5e-4



# Find the replica's bias point

def replica_bias(ctx):
    """The settled vbn from the replica's own operating point, to preset the tails."""
    body = "\n".join(["vdda vdda 0 {vdd}", "xreplica vdda 0 vbn iref replica", "rref vdda iref 10k", ".op",
                      ".control", "run", "print v(vbn)", ".endc"])
    log = ctx.run("bias", ctx.deck("Replica bias point", body))
    found = re.search(r"v\(vbn\)\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError("the replica bias run printed no vbn")
    return float(found.group(1))


def pump_state(ctx, vctrl):
    """The pump's capacitor nodes at its own operating point, with the loop's unit code and vctrl held."""
    codes = [f"v{name} {name} 0 {{{'vddl' if value else '0'}}}" for name, value in loop.CODES.items()
             if name in ("u0", "u1", "u2", "hold")]
    body = "\n".join(["vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", ring.seed(ctx),
                      "xreplica vdda 0 vbn iref replica",
                      "vup up 0 0", "vupb upb 0 {vddl}", "vdn dn 0 0", "vdnb dnb 0 {vddl}", *codes,
                      "xcp vdda vddl 0 up upb dn dnb iref u0 u1 u2 hold vctrl vcm cp",
                      f"vctrl vctrl 0 {vctrl}",
                      # Without a shunt on every node the operating point fails at fast from the seed.
                      ".options rshunt=1e12",
                      ".control", "set num_threads=1", "op", "print all", ".endc"])
    log = ctx.run("pump_state", ctx.deck("Pump operating point", body))
    held = set(re.findall(r"(?m)^x\w+ (\w+) vss cap_cmim", (ROOT / "spice/cp.spice").read_text())) - {"vctrl", "vcm"}
    nodes = [(name, value) for name, value in re.findall(r"(?m)^xcp\.(\w+) = ([-+0-9.eE]+)\s*$", log)
             if name in held]
    if len(nodes) < len(held):
        raise SimulationError("the pump operating point gave too few node voltages")
    return nodes


# Find the preset

def estimate(setting, anchor, f_anchor):
    """Expected vcm frequency of a setting from a measured one, by the typical band step and range ratio."""
    return f_anchor * BAND_STEP ** (setting[1] - anchor[1]) * RANGE_RATIO ** (anchor[0] - setting[0])


# Counter codes (m0, m1) of each ratio
RATIO_CODES = {24: (0, 0), 28: (1, 0), 32: (0, 1)}


def set_ratio(ratio):
    """Set the divide ratio, the target and the counter's code of every deck."""
    loop.RATIO = ratio
    loop.F_OUT = ratio * loop.F_REF
    loop.CODES["m0"], loop.CODES["m1"] = RATIO_CODES[ratio]


def find_preset(ctx, target=None):
    """The setting nearest the target at vcm, and the vctrl for the target from its quadratic fit, refined on the ring."""
    target = target or loop.F_OUT
    vcm = ctx.vdd / 2
    centres = {}
    anchor = (0, 3)
    settings = [(r, b) for r in (0, 1) for b in range(8)]
    for attempt in range(SEARCH_LIMIT):
        if anchor not in centres:
            sweep = ring.measure(ctx, [(*anchor, [vcm])], name=f"fit_r{anchor[0]}_b{anchor[1]}_centre")
            centres[anchor] = sweep.settings[0]["points"][0]
            print(f"fit: range {anchor[0]} band {anchor[1]} runs {centres[anchor]['freq'] / 1e9:.4f} GHz at vcm",
                  file=sys.stderr, flush=True)
        expected = {s: centres[s]["freq"] if s in centres else estimate(s, anchor, centres[anchor]["freq"])
                    for s in settings}
        best = min(settings, key=lambda s: abs(np.log(expected[s] / target)))
        if best in centres:
            break
        anchor = best
    else:
        raise SimulationError(f"no nearest setting found in {SEARCH_LIMIT} measurements")

    # Fit a quadratic over the window ends and centre
    ends = ring.measure(ctx, [(*best, [vcm - 0.4, vcm + 0.4])], name=f"fit_r{best[0]}_b{best[1]}_ends")
    points = [ends.settings[0]["points"][0], centres[best], ends.settings[0]["points"][1]]
    volts = np.array([p["vctrl"] for p in points])
    freqs = np.array([p["freq"] for p in points])
    curve, slope, offset = np.polyfit(volts, freqs, 2)
    roots = np.roots([curve, slope, offset - target])
    roots = roots[np.isreal(roots)].real
    inside = roots[(roots >= volts[0]) & (roots <= volts[-1])]
    if inside.size != 1:
        raise SimulationError(f"range {best[0]} band {best[1]} does not reach {target / 1e9:g} GHz in the window")
    vctrl = round(float(inside[0]), 4)
    kvco = float(2 * curve * vctrl + slope)
    print(f"fit: range {best[0]} band {best[1]}, {freqs[0] / 1e9:.4f} / {freqs[1] / 1e9:.4f} / "
          f"{freqs[2] / 1e9:.4f} GHz at the window ends and centre; {target / 1e9:g} GHz at {vctrl:.4f} V, "
          f"{kvco / 1e9:.3f} GHz/V", file=sys.stderr, flush=True)

    # Refine vctrl on the ring itself
    # The quadratic through points 0.4 V apart misses the tuning curve by up to 0.2% between them.
    for attempt in range(1, REFINE_LIMIT + 1):
        sweep = ring.measure(ctx, [(*best, [vctrl])], name=f"fit_r{best[0]}_b{best[1]}_refine_{attempt}")
        found = sweep.settings[0]["points"][0]["freq"]
        print(f"fit: {found / 1e9:.5f} GHz at {vctrl:.4f} V, {(found / target - 1) * 100:+.3f}% from the target",
              file=sys.stderr, flush=True)
        if abs(found / target - 1) <= REFINE_TOLERANCE:
            break
        vctrl = round(vctrl + (target - found) / kvco, 4)
        kvco = float(2 * curve * vctrl + slope)
    else:
        raise SimulationError(f"vctrl for {target / 1e9:g} GHz not found within {REFINE_TOLERANCE * 100:g}% "
                              f"in {REFINE_LIMIT} measurements")
    return {"range": best[0], "band": best[1], "vctrl": vctrl, "f0": target, "kvco": kvco,
            "curve": float(curve), "swing": float(np.interp(vctrl, volts, [p["swing"] for p in points])),
            "points": points}


# Settling run

def settle_body(ctx, preset, bias, pump, saves, first):
    """Transistor replica, detector, pump, filter and duty detector around the fitted oscillator and divider.

    vctrl is held at the preset from the start, so the oscillator's phase runs at exactly f0 and its
    feedback edges fall on whole periods of N / f0 until the release.
    """
    # Drive only the codes of blocks in the deck; the counter's ratio bits belong to the fitted divider
    codes = {name: value for name, value in loop.CODES.items() if name not in ("m0", "m1")}
    select = [int(bit) for bit in f"{PARKED:04b}"[::-1]]
    codes.update({f"s{k}": select[k] for k in range(4)})
    ramp = f"{loop.RAMP:.3e}"
    lines = [f"vdda vdda 0 pwl(0 0 {ramp} {{vdd}})", f"vddl vddl 0 pwl(0 0 {ramp} {{vddl}})",
             f"vddl_code vddl_code 0 pwl(0 0 {ramp} {{vddl}})"]
    lines += loop.codes_lines(codes)
    lines += loop.reference_sources(ctx.vddl, first)
    lines += [
        "xreplica vdda 0 vbn iref replica",
        "xpfd vddl 0 ref fb up upb dn dnb pfd",
        "xcp vdda vddl 0 up upb dn dnb iref u0 u1 u2 hold vctrl vcm cp",
        "xlf vctrl 0 lf",
        "xfb_load fb_load fb vddl_code 0 sg13g2_inv_1",
        f"xosc vddl 0 vctrl fb phase vcodiv_model f0={preset['f0']:.6e} kvco={preset['kvco']:.6e} "
        f"curve={preset['curve']:.6e} vlock={preset['vctrl']:.5f} ratio={loop.RATIO} start=0 free={FREE:.3e}",
        "cvctrl vctrl 0 20f",
        "cvcm vcm 0 20f",
        ".ic v(xosc.drift)=0"]

    # Duty detector parked, its inputs at the buffers' mean output level
    inputs = " ".join("buffer_level" for _ in range(20))
    lines += ["vbuffer_level buffer_level 0 {vdd-0.15}",
              f"xduty vdda vddl 0 {inputs} vctrl s0 s1 s2 s3 swap clk dec dutydet",
              "cdec dec 0 5f"]
    lines += loop.holds(preset, bias, "", pump, first - loop.RELEASE, ramped=False)

    # Let the step grow between edges up to 0.2 ns; reltol 2e-4 keeps vctrl, and so the phase, within a
    # picosecond of a run at 40 ps steps and reltol 1e-4, where the default tolerance lets it drift 20 ps
    # KLU solves the same iterations as the default solver in four fifths of the CPU time
    lines += [".options method=trap reltol=2e-4 klu",
              f".tran {SETTLE_MAX_STEP:.4e} {loop.LATEST + 2 * loop.PERIOD:.4e} 0 {SETTLE_MAX_STEP:.4e} uic",
              f".save {' '.join(saves)}"]
    return "\n".join(lines)


def settle(ctx, preset, bias, pump, extend=0.0):
    """Release with the reference ahead, step once settled, end once settled again.

    With `extend`, the run goes on that much longer, and the figures are taken at both ends.
    """
    saves = ["v(ref)", "v(fb)", "v(phase)", "v(vctrl)"]
    first = SETTLE_EDGES * loop.RATIO / preset["f0"] - loop.INITIAL_ERROR
    body = settle_body(ctx, preset, bias, pump, saves, first)
    session = ctx.session("settle", ctx.deck("PLL settling run, fitted oscillator and divider", body,
                                             ["model/vcodiv_model.spice"]), minutes=150)
    try:
        run = loop.Run(ctx, session, saves, "settle.txt")
        run.start(first)
        before, _ = run.until_settled(run.release)
        run.step()
        after, settled_at = run.until_settled(run.step_at)
        times, errors = run.errors(everything=True)
        if extend:
            session.advance(settled_at + extend + loop.PERIOD / 2)
            times, errors = run.errors(everything=True)
    finally:
        session.close()
    np.savetxt(ctx.folder / "settle_errors.txt", np.column_stack([times, errors]), header="time error")

    # Release: largest error, and when it stays within 20 ps
    released = times < run.step_at
    outside = np.flatnonzero(np.abs(errors[released]) > WITHIN)
    if outside.size and outside[-1] == np.count_nonzero(released) - 1:
        raise SimulationError("the error never stays within 20 ps before the step")
    within = times[released][outside[-1] + 1] - times[0] if outside.size else 0.0

    # Oscillator edges where the ring's cycle count passes a whole number, over the last cycles
    data = run.data
    stop = float(times[-1])
    settled = times <= settled_at
    cycles = data["v(phase)"] * loop.RATIO
    inside = (data["time"] >= settled_at - loop.CYCLES * loop.PERIOD) & (data["time"] <= settled_at)
    counts = np.arange(np.ceil(cycles[inside][0]), np.floor(cycles[inside][-1]) + 1)
    edges = np.interp(counts, cycles[inside], data["time"][inside])
    figures = {}
    if extend:
        figures = {"extended_hold_err_ps": pllmeasure.hold_error(times, errors, loop.CYCLES) * 1e12,
                   "extended_static_err_ps": pllmeasure.static_error(times, errors, loop.CYCLES) * 1e12,
                   "extended_end_us": stop * 1e6}
    return figures | {
        "times": times[settled], "errors": errors[settled], "step_at": run.step_at,
        "hold_err_ps": pllmeasure.hold_error(times[settled], errors[settled], loop.CYCLES) * 1e12,
        "static_err_ps": pllmeasure.static_error(times[settled], errors[settled], loop.CYCLES) * 1e12,
        "ref_spur_dbc": pllmeasure.ref_spur_dbc(edges, loop.F_REF),
        "settle_init_err_ps": errors[0] * 1e12,
        "release_peak_ps": float(np.max(np.abs(errors[released]))) * 1e12,
        "release_overshoot_ps": float(-np.sign(errors[0]) * np.min(np.sign(errors[0]) * errors[released])) * 1e12,
        "release_within_20ps_ns": within * 1e9,
        "slope_before_step_ps": abs(before) * 1e12,
        "slope_at_end_ps": abs(after) * 1e12,
        "step_time_us": run.step_at * 1e6,
        "settle_end_us": settled_at * 1e6,
    }


# Ten cycles on transistors

def transistor_cycles(ctx, preset, bias, pump):
    """The whole transistor deck released at the preset with the reference ahead; count and sign of correction."""
    saves = ["v(ref)", "v(fb)", "v(xpll.xosc.op0)", "v(xpll.xosc.on0)", "v(xpll.vctrl)", "i(vdda)", "i(vddl)"]
    stop = CYCLES_SETTLE + (CHECK_CYCLES + 4) * loop.PERIOD
    body = loop.deck_body(ctx, preset, bias, pump, [], stop, True, saves, 1 / (50 * loop.F_OUT))
    includes = [loop.top_level([], ctx.folder), "spice/oscillator.spice", "benches/selector.spice"]
    session = ctx.session("cycles", ctx.deck("PLL on transistors, ten cycles from the preset", body, includes),
                          minutes=120)
    try:
        run = loop.Run(ctx, session, saves, "cycles.txt")
        run.arm(CYCLES_SETTLE, loop.RATIO / preset["f0"])

        # End just past the feedback edge that closes the tenth cycle
        end = run.first + CHECK_CYCLES * loop.PERIOD + END_MARGIN
        session.advance(end)
        times, errors = run.errors(everything=True)
    finally:
        session.close()
    data = run.data
    time = data["time"]
    np.savetxt(ctx.folder / "cycles_errors.txt", np.column_stack([times, errors]), header="time error")
    if errors.size < CHECK_CYCLES:
        raise SimulationError(f"{errors.size} reference cycles measured, {CHECK_CYCLES} needed")

    # Frequency while held at the preset, from the ring's own edges
    oscillator = data["v(xpll.xosc.op0)"] - data["v(xpll.xosc.on0)"]
    held = pllmeasure.frequency(time, oscillator, 0.0, CYCLES_SETTLE - 6e-9, run.release)

    # Count ring cycles between feedback edges
    ring_edges = pllmeasure.crossings(time, oscillator, 0.0, "rise")
    fb_edges = run.edges("v(fb)")
    fb_used = fb_edges[fb_edges >= run.first - loop.PERIOD / 2]
    counts = [int(np.sum((ring_edges >= a) & (ring_edges < b))) for a, b in zip(fb_used, fb_used[1:])]
    counts = counts[:CHECK_CYCLES]

    # Correction: the first pump pulse moves vctrl the way that the first error asks, and the error shrinks
    errors = errors[:CHECK_CYCLES]
    vctrl = data["v(xpll.vctrl)"]
    after_first = (time > run.first + 2e-9) & (time < run.first + 8e-9)
    moved = float(np.mean(vctrl[after_first]) - np.interp(run.release, time, vctrl))
    correction = (np.sign(moved) == np.sign(errors[0]) and np.sign(errors[1] - errors[0]) == -np.sign(errors[0])
                  and abs(errors[-1]) < abs(errors[0]))
    window = (end - 5 * loop.PERIOD, end)
    print(f"cycles: held at {held / 1e9:.4f} GHz; counts {counts}, errors "
          f"{', '.join(f'{e * 1e12:.1f}' for e in errors)} ps, vctrl moved {moved * 1e3:+.2f} mV after the first pulse",
          file=sys.stderr, flush=True)
    return {
        "times": times[:CHECK_CYCLES], "errors": errors,
        "count_ok": 1.0 if len(counts) == CHECK_CYCLES and all(count == loop.RATIO for count in counts) else 0.0,
        "correction_ok": 1.0 if correction else 0.0,
        "cycles_first_err_ps": errors[0] * 1e12,
        "cycles_last_err_ps": errors[-1] * 1e12,
        "power_mw": pllmeasure.power_mw(time, [data["i(vdda)"], data["i(vddl)"]], [ctx.vdd, ctx.vddl], *window),
        "held_freq_ghz": held * 1e-9,
        "fit_diff_pct": abs(held / preset["f0"] - 1) * 100,
    }


# The model beside the transistors

def model_params(ctx, preset):
    """The model's parameters at the corner: the preset band as the bench fitted it, and the pump, detector,
    filter and divider chain from their own decks."""
    fitted = fit.band_fit(ctx, {"range": preset["range"], "band": preset["band"], "points": preset["points"]})
    return fit.parts(ctx, {fit.key(preset["range"], preset["band"]): fitted}, preset["vctrl"], preset["f0"])


def compare(ctx, params, preset, settled, cycles, detune=0.0):
    """Largest differences between model and transistors on both scenarios, as shares of the step (%).

    The settling scenario starts from the same release error and takes the step on the same reference
    edge, and each run's errors after it are referred to its own mean over the 20 cycles before it.
    The ten-cycle scenario starts from the ten-cycle run's first error with the oscillator at the
    frequency that the transistor deck showed at the preset.
    """
    setting = (preset["range"], preset["band"])
    tag = "_detuned" if detune else ""

    # Settling scenario
    origin = behaviour.FIRST_EDGE - min(settled["errors"][0], 0.0)
    index = int(np.count_nonzero(settled["times"] < settled["step_at"]))
    after = settled["errors"].size - index
    model = behaviour.simulate(ctx, params, setting, preset["vctrl"], settled["errors"][0],
                               origin + (settled["errors"].size + 0.5) * loop.PERIOD,
                               step_s=loop.STEP, step_at=origin + (index - 0.5) * loop.PERIOD,
                               detune=detune, ratio=loop.RATIO, name=f"model_settle{tag}")
    if model["step_index"] != index or model["errors"].size < index + after:
        raise SimulationError(f"the model's settling scenario has its step on edge {model['step_index']} "
                              f"with {model['errors'].size} edges, the transistors' on {index} with {index + after}")
    ours = settled["errors"][index:] - np.mean(settled["errors"][index - loop.CYCLES:index])
    theirs = model["errors"][index:index + after] - np.mean(model["errors"][index - loop.CYCLES:index])
    settle_diff = float(np.max(np.abs(ours - theirs)))
    if cycles is None:
        print(f"model{tag}: settling scenario within {settle_diff * 1e12:.1f} ps over {after} cycles after the step",
              file=sys.stderr, flush=True)
        return {"settle_step_err_pct": settle_diff / loop.STEP * 100}

    # Ten-cycle scenario
    count = cycles["errors"].size
    origin = behaviour.FIRST_EDGE - min(cycles["errors"][0], 0.0)
    model = behaviour.simulate(ctx, params, setting, preset["vctrl"], cycles["errors"][0],
                               origin + (count + 0.5) * loop.PERIOD, step_at=None,
                               f_at_start=cycles["held_freq_ghz"] * 1e9, detune=detune, ratio=loop.RATIO,
                               name=f"model_cycles{tag}")
    if model["errors"].size < count:
        raise SimulationError(f"the model's ten-cycle scenario gave {model['errors'].size} edges, {count} needed")
    cycles_diff = float(np.max(np.abs(cycles["errors"] - model["errors"][:count])))
    print(f"model{tag}: settling scenario within {settle_diff * 1e12:.1f} ps over {after} cycles after the step, "
          f"ten-cycle scenario within {cycles_diff * 1e12:.1f} ps", file=sys.stderr, flush=True)
    return {"settle_step_err_pct": settle_diff / loop.STEP * 100, "cycles_step_err_pct": cycles_diff / loop.STEP * 100}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extend", type=float, default=0.0,
                        help="seconds to run on after the settling run has settled, to compare its figures")
    parser.add_argument("--settle-only", action="store_true", help="skip the ten cycles on transistors and the model")
    parser.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=loop.RATIO,
                        help="divide ratio N; below 32 the bench runs the settling run and the model's settling "
                             "scenario alone")
    options = parser.parse_args()
    set_ratio(options.ratio)
    ctx = Context()
    print(f"loop bench at {ctx.corner}, N = {loop.RATIO}", file=sys.stderr, flush=True)

    # Fit the oscillator and find the preset
    preset = find_preset(ctx)
    figure("preset_vctrl_v", preset["vctrl"])
    figure("fit_kvco_ghz_per_v", preset["kvco"] / 1e9)
    bias = replica_bias(ctx)
    pump = pump_state(ctx, preset["vctrl"])

    # Settling run
    settled = settle(ctx, preset, bias, pump, options.extend)
    names = ["hold_err_ps", "static_err_ps", "ref_spur_dbc", "settle_init_err_ps", "release_peak_ps",
             "release_overshoot_ps", "release_within_20ps_ns", "slope_before_step_ps", "slope_at_end_ps",
             "step_time_us", "settle_end_us"]
    if options.extend:
        names += ["extended_hold_err_ps", "extended_static_err_ps", "extended_end_us"]
    for name in names:
        figure(name, settled[name])
    if options.extend:
        figure("extended_hold_diff_ps", abs(settled["extended_hold_err_ps"] - settled["hold_err_ps"]))
        figure("extended_static_diff_ps", abs(settled["extended_static_err_ps"] - settled["static_err_ps"]))
    if options.settle_only:
        figure("cpu_s", ctx.cpu_seconds)
        return

    # The model on the settling scenario alone at the lower ratios
    if loop.RATIO != 32:
        figure("settle_step_err_pct", compare(ctx, model_params(ctx, preset), preset, settled, None)["settle_step_err_pct"])
        figure("cpu_s", ctx.cpu_seconds)
        return

    # Ten cycles on transistors
    cycles = transistor_cycles(ctx, preset, bias, pump)
    for name in ("count_ok", "correction_ok", "cycles_first_err_ps", "cycles_last_err_ps", "power_mw",
                 "held_freq_ghz", "fit_diff_pct"):
        figure(name, cycles[name])

    # The model on both scenarios, and with its oscillator detuned by 0.3%
    params = model_params(ctx, preset)
    exact = compare(ctx, params, preset, settled, cycles)
    detuned = compare(ctx, params, preset, settled, cycles, detune=DETUNE)
    for name, value in exact.items():
        figure(name, value)
    figure("step_err_pct", max(exact.values()))
    figure("step_err_detuned_pct", max(detuned.values()))

    # Detuning moves the ten-cycle scenario by design, so the shift is judged on the step after lock
    figure("detune_shift_pct", abs(detuned["settle_step_err_pct"] - exact["settle_step_err_pct"]))
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, pllmeasure.MeasurementError) as problem:
        print(f"loopsplit: {problem}", file=sys.stderr)
        sys.exit(1)
