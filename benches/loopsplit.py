"""Closed loop in two runs: settling with a fitted oscillator, ten cycles on transistors"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import pllmeasure  # noqa: E402
import ring  # noqa: E402
from spicerun import ROOT, Context, SimulationError, figure  # noqa: E402

CHECK_CYCLES = 10
SETTLE_STEP = 40e-12
PUMP_SETTLE = 250e-9
START_PHASE = -0.25
PARKED = 12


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


# Fit the oscillator

def fit_oscillator(ctx, preset):
    """Frequency and gain at the preset vctrl, from the ring bench's deck for the preset band at this corner."""
    range_bit, band = int(preset["band"][0]), int(preset["band"][1:], 2)
    scale = ring.CORNER_SCALE.get(ctx.corner, 1.0)
    low, high = (value * scale for value in ring.GUESS[range_bit])
    flow, fhigh = low * 1.06 ** band * 0.9, high * 1.06 ** band * 1.15
    nodeset = ring.seed(ctx)
    for _ in range(ring.RETRIES):
        name, deck, table, windows, step = ring.band_deck(ctx, range_bit, band, flow, fhigh, nodeset)
        ctx.run(f"fit_{name}", deck)
        try:
            points = ring.measure_band(table, windows)
        except pllmeasure.MeasurementError as problem:
            print(f"fit: {problem}; scheduling again for lower frequencies", file=sys.stderr, flush=True)
            flow *= 0.8
            continue
        top = max(point["freq"] for point in points)
        if top * step * ring.STEPS_PER_PERIOD > 1.0:
            fhigh = top * 1.02
            continue
        break
    else:
        raise SimulationError("the preset band gave no valid frequency measurement")
    controls = np.array([point["vctrl"] for point in points])
    freqs = np.array([point["freq"] for point in points])
    nearest = np.argsort(np.abs(controls - preset["vctrl"]))[:3]
    slope, offset = np.polyfit(controls[nearest], freqs[nearest], 1)
    f0 = float(np.interp(preset["vctrl"], controls, freqs))
    print(f"fit: band {preset['band']} gives {f0 / 1e9:.4f} GHz at {preset['vctrl']} V, "
          f"{slope / 1e9:.3f} GHz/V", file=sys.stderr, flush=True)
    return f0, float(slope)


def edges_at_pfd(data, ctx, first):
    """Rising edges of the reference, less the clearing edge, and of the feedback."""
    level = ctx.vddl / 2
    ref_edges = pllmeasure.crossings(data["time"], data["v(ref)"], level, "rise")
    fb_edges = pllmeasure.crossings(data["time"], data["v(fb)"], level, "rise")
    return ref_edges[ref_edges > first - loop.CLEAR / 2], fb_edges


# Settling run

def settle_body(ctx, preset, bias, f0, kvco, table):
    """Transistor pump, detector, filter, replica and duty detector around the fitted oscillator and divider."""
    codes = dict(loop.CODES)
    select = [int(bit) for bit in f"{PARKED:04b}"[::-1]]
    codes.update({f"s{k}": select[k] for k in range(4)})
    # Let the pump's bias rails settle before the loop runs
    rate = f0 / loop.RATIO
    whole = np.ceil(PUMP_SETTLE * rate + START_PHASE)
    edge = (whole - START_PHASE) / rate
    first = edge - loop.INITIAL_ERROR
    ramp = f"{loop.RAMP:.3e}"
    lines = [f"vdda vdda 0 pwl(0 0 {ramp} {{vdd}})", f"vddl vddl 0 pwl(0 0 {ramp} {{vddl}})",
             f"vddl_code vddl_code 0 pwl(0 0 {ramp} {{vddl}})"]

    # Static codes through kit inverters
    for name, value in codes.items():
        lines.append(f"vcode_{name} code_{name}_in 0 {{{'0' if value else 'vddl'}}}")
        lines.append(f"xcode_{name} {name} code_{name}_in vddl_code 0 sg13g2_inv_1")

    # Reference through its source impedance
    pairs = loop.reference(first, loop.STOP, ctx.vddl).split()
    rows = [" ".join(pairs[k:k + 16]) for k in range(0, len(pairs), 16)]
    lines.append("vref ref_source 0 pwl(\n+ " + "\n+ ".join(rows) + ")")
    lines.append(f"rref ref_source ref {loop.SOURCE_OHMS}")

    # Loop on transistors around the fitted oscillator and divider
    lines += [
        "xreplica vdda 0 vbn iref replica",
        "xpfd vddl 0 ref fb up upb dn dnb pfd",
        "xcp vdda vddl 0 up upb dn dnb iref u0 u1 u2 hold vctrl vcm cp",
        "xlf vctrl 0 lf",
        "xfb_load fb_load fb vddl_code 0 sg13g2_inv_1",
        f"xosc vddl 0 vctrl fb phase vcodiv_model f0={f0:.6e} kvco={kvco:.6e} vlock={preset['vctrl']} "
        f"ratio={loop.RATIO} start={START_PHASE}",
        "cvctrl vctrl 0 20f",
        "cvcm vcm 0 20f"]

    # Duty detector parked, its inputs at the buffers' mean output level
    inputs = " ".join("buffer_level" for _ in range(20))
    lines += ["vbuffer_level buffer_level 0 {vdd-0.15}",
              f"xduty vdda vddl 0 {inputs} vctrl s0 s1 s2 s3 swap clk dec dutydet",
              "cdec dec 0 5f"]

    # Hold vctrl, vcm and vbn until just before the first reference edge
    release = first - loop.RELEASE
    lines += [f"vpreset preset 0 pwl(0 0 {ramp} {preset['vctrl']})",
              f"vcentre centre 0 pwl(0 0 {ramp} {{vdd/2}})",
              f"vrelease release 0 pwl(0 1 {release:.6e} 1 {release + 50e-12:.6e} 0)",
              f"vbias bias 0 pwl(0 0 {ramp} {bias:.5f})",
              "spreset preset vctrl release 0 preset_switch",
              "scentre centre vcm release 0 preset_switch",
              "sbias bias vbn release 0 preset_switch",
              ".model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14",
              f".ic v(phase)={START_PHASE}"]

    # Charge C1 and the detector's vctrl tap through switches too, because .ic does not reach the
    # capacitor inside cap_cmim behind its series resistance
    lines += ["szero preset xlf.zero release 0 preset_switch",
              "stap preset xduty.meanctrl release 0 preset_switch"]

    # A tighter tolerance keeps the replica's start-up device from stalling the run at reference edges
    saves = "v(ref) v(fb) v(phase) v(vctrl)"
    lines += [".options method=trap reltol=1e-4",
              f".tran {SETTLE_STEP:.4e} {loop.STOP:.4e} 0 {SETTLE_STEP:.4e} uic",
              f".save {saves}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"wrdata {table} {saves}",
              ".endc"]
    return "\n".join(lines), first


def settle(ctx, preset, bias, f0, kvco):
    """Hold error, static error and spur from the settling run."""
    table = ctx.folder / "settle.txt"
    body, first = settle_body(ctx, preset, bias, f0, kvco, table.name)
    includes = ["model/vcodiv_model.spice"]
    ctx.run("settle", ctx.deck("PLL settling run, fitted oscillator and divider", body, includes))
    data = pllmeasure.read_table(table)
    time = data["time"]
    ref_edges, fb_edges = edges_at_pfd(data, ctx, first)
    start_error = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))] - ref_edges[0]
    times, errors = pllmeasure.phase_errors(ref_edges, fb_edges, start=loop.STEP_TIME - 5 / loop.F_REF)
    np.savetxt(ctx.folder / "settle_errors.txt", np.column_stack([times, errors]), header="time error")

    # Oscillator edges where the ring's cycle count passes a whole number
    cycles = data["v(phase)"] * loop.RATIO
    window = (loop.STOP - loop.CYCLES / loop.F_REF, loop.STOP)
    inside = (time >= window[0]) & (time <= window[1])
    counts = np.arange(np.ceil(cycles[inside][0]), np.floor(cycles[inside][-1]) + 1)
    edges = np.interp(counts, cycles[inside], time[inside])
    return {
        "hold_err_ps": pllmeasure.hold_error(times, errors, loop.CYCLES) * 1e12,
        "static_err_ps": pllmeasure.static_error(times, errors, loop.CYCLES) * 1e12,
        "ref_spur_dbc": pllmeasure.ref_spur_dbc(edges, loop.F_REF),
        "settle_init_err_ps": start_error * 1e12,
    }


# Ten cycles on transistors

def pump_state(ctx, vctrl):
    """Bench switches that hold the pump's capacitor nodes and the detector's vctrl tap until the loop is let go.

    The pump's bias rails charge through some 10 kohm into picofarads, so a run that starts
    from zero would need over 100 ns before the loop can be let go.
    """
    codes = [f"v{name} {name} 0 {{{'vddl' if value else '0'}}}" for name, value in loop.CODES.items()
             if name in ("u0", "u1", "u2", "hold")]
    body = "\n".join(["vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", ring.seed(ctx),
                      "xreplica vdda 0 vbn iref replica",
                      "vup up 0 0", "vupb upb 0 {vddl}", "vdn dn 0 0", "vdnb dnb 0 {vddl}", *codes,
                      "xcp vdda vddl 0 up upb dn dnb iref u0 u1 u2 hold vctrl vcm cp",
                      f"vctrl vctrl 0 {vctrl}",
                      ".control", "set num_threads=1", "op", "print all", ".endc"])
    log = ctx.run("pump_state", ctx.deck("Pump operating point", body))
    held = set(re.findall(r"(?m)^x\w+ (\w+) vss cap_cmim", (ROOT / "spice/cp.spice").read_text())) - {"vctrl", "vcm"}
    nodes = [(name, value) for name, value in re.findall(r"(?m)^xcp\.(\w+) = ([-+0-9.eE]+)\s*$", log)
             if name in held]
    if len(nodes) < len(held):
        raise SimulationError("the pump operating point gave too few node voltages")
    ramp = f"{loop.RAMP:.3e}"
    lines = []
    for name, value in nodes:
        lines += [f"vpump_{name} pump_{name} 0 pwl(0 0 {ramp} {value})",
                  f"spump_{name} pump_{name} xpll.xcp.{name} release 0 preset_switch"]

    # Charge C1 and the duty detector's vctrl tap through switches, because .ic does not reach the capacitor
    # inside cap_cmim behind its series resistance
    lines += [f"vtap tap 0 pwl(0 0 {ramp} {vctrl})", "stap tap xpll.xduty.meanctrl release 0 preset_switch",
              "szero tap xpll.xlf.zero release 0 preset_switch"]
    return "\n".join(lines)


def transistor_cycles(ctx, preset, bias, kvco):
    """The whole transistor deck, started in lock with the reference ahead; count and sign of correction."""
    selectors = True
    includes = [loop.top_level([], ctx.folder), "benches/selector.spice"]

    # Find the frequency and first feedback edge at the preset
    table = ctx.folder / "cycles_pre.txt"
    body = loop.deck_body(ctx, preset, bias, [], None, 25e-9, table.name, selectors)
    body = body.replace(".options method=trap", pump_state(ctx, preset["vctrl"]) + "\n.options method=trap")
    ctx.run("cycles_pre", ctx.deck("PLL on transistors, first feedback edge", body, includes))
    data = pllmeasure.read_table(table)
    time = data["time"]
    edges = pllmeasure.crossings(time, data["v(fb)"], ctx.vddl / 2, "rise")
    settled = edges[edges > loop.SETTLE]
    if settled.size == 0:
        raise SimulationError("no feedback edge after the ring started")
    oscillator = data["v(xpll.xosc.op0)"] - data["v(xpll.xosc.on0)"]
    f_pre = pllmeasure.frequency(time, oscillator, 0.0, 15e-9, 25e-9)

    # Move vctrl to the transistor lock point and place the reference on the predicted edge
    locked = dict(preset, vctrl=round(preset["vctrl"] + (loop.F_OUT - f_pre) / kvco, 4))
    predicted = loop.KICK + (settled[0] - loop.KICK) * f_pre / loop.F_OUT
    first = predicted - loop.INITIAL_ERROR
    stop = predicted + (CHECK_CYCLES + 0.3) / loop.F_REF
    print(f"cycles: {f_pre / 1e9:.4f} GHz at {preset['vctrl']} V; starting at {locked['vctrl']} V, "
          f"feedback edge expected at {predicted * 1e9:.3f} ns", file=sys.stderr, flush=True)
    table = ctx.folder / "cycles.txt"
    body = loop.deck_body(ctx, locked, bias, [], first, stop, table.name, selectors)
    body = body.replace(".options method=trap", pump_state(ctx, locked["vctrl"]) + "\n.options method=trap")
    ctx.run("cycles", ctx.deck("PLL on transistors, ten cycles from lock", body, includes), minutes=120)
    data = pllmeasure.read_table(table)
    time = data["time"]
    ref_edges, fb_edges = edges_at_pfd(data, ctx, first)
    times, errors = pllmeasure.phase_errors(ref_edges, fb_edges)
    np.savetxt(ctx.folder / "cycles_errors.txt", np.column_stack([times, errors]), header="time error")
    if errors.size < CHECK_CYCLES:
        raise SimulationError(f"{errors.size} reference cycles measured, {CHECK_CYCLES} needed")

    # Count ring cycles between feedback edges
    oscillator = data["v(xpll.xosc.op0)"] - data["v(xpll.xosc.on0)"]
    ring_edges = pllmeasure.crossings(time, oscillator, 0.0, "rise")
    fb_used = fb_edges[fb_edges >= first]
    counts = [int(np.sum((ring_edges >= a) & (ring_edges < b))) for a, b in zip(fb_used, fb_used[1:])]
    counts = counts[:CHECK_CYCLES]

    # Correction: the error must shrink towards zero and vctrl move the right way
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    vctrl = data["v(xpll.vctrl)"]
    release = first - loop.RELEASE
    moved = float(np.mean(vctrl[time > stop - 2 / loop.F_REF]) - np.interp(release, time, vctrl))
    correction = (np.sign(slope) == -np.sign(errors[0]) and abs(errors[-1]) < abs(errors[0])
                  and np.sign(moved) == np.sign(errors[0]))
    window = (stop - 5 / loop.F_REF, stop)
    print(f"cycles: counts {counts}, errors {', '.join(f'{e * 1e12:.1f}' for e in errors)} ps, "
          f"vctrl moved {moved * 1e3:+.1f} mV", file=sys.stderr, flush=True)
    return {
        "count_ok": 1.0 if counts and all(count == loop.RATIO for count in counts) else 0.0,
        "correction_ok": 1.0 if correction else 0.0,
        "cycles_first_err_ps": errors[0] * 1e12,
        "cycles_last_err_ps": errors[-1] * 1e12,
        "power_mw": pllmeasure.power_mw(time, [data["i(vdda)"], data["i(vddl)"]], [ctx.vdd, ctx.vddl], *window),
        "freq_ghz": pllmeasure.frequency(time, oscillator, 0.0, *window) * 1e-9,
    }


def main():
    ctx = Context()
    preset = loop.PRESETS[ctx.corner]
    print(f"loop at {ctx.corner}: band {preset['band']}, vctrl {preset['vctrl']} V", file=sys.stderr, flush=True)
    bias = replica_bias(ctx)
    f0, kvco = fit_oscillator(ctx, preset)
    figure("fit_f0_ghz", f0 / 1e9)
    figure("fit_kvco_ghz_per_v", kvco / 1e9)

    settled = settle(ctx, preset, bias, f0, kvco)
    for name in ("hold_err_ps", "static_err_ps", "ref_spur_dbc", "settle_init_err_ps"):
        figure(name, settled[name])

    cycles = transistor_cycles(ctx, preset, bias, kvco)
    for name in ("count_ok", "correction_ok", "cycles_first_err_ps", "cycles_last_err_ps", "power_mw", "freq_ghz"):
        figure(name, cycles[name])
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, pllmeasure.MeasurementError) as problem:
        print(f"loopsplit: {problem}", file=sys.stderr)
        sys.exit(1)
