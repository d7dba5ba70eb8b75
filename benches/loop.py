"""Closed loop on transistors"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spicerun import ROOT, Context, SimulationError, figure  # noqa: E402
import pllmeasure  # noqa: E402

BLOCKS = ["ring", "replica", "buf", "tapbuf", "divload", "div2", "cml2cmos", "tspc", "pfd", "cp", "lf",
          "dutydet"]

F_REF = 100e6
PERIOD = 1 / F_REF
RATIO = 32
F_OUT = RATIO * F_REF
INITIAL_ERROR = 300e-12
STEP = 300e-12
CYCLES = 20
EDGE = 125e-12
SOURCE_OHMS = 200
RAMP = 0.2e-9
KICK = 2e-9
KICK_AMPS = 1e-3
SETTLE = 12e-9
CLEAR = 5e-9
RELEASE = 1e-9
SEARCH = 2e-9
SLOPE_LIMIT = 0.1e-12
SLOPE_WINDOWS = 10
LATEST = 4e-6
STOP = 2.0e-6

# Static codes: ratio m1 m0 = 10, pump u2 u1 u0 = 110, hold and trims 0
CODES = {"m0": 0, "m1": 1, "u0": 0, "u1": 1, "u2": 1, "hold": 0,
         "s0": 0, "s1": 0, "s2": 0, "s3": 0, "swap": 0, "clk": 0}
TRIMS = [f"t{k}{b}" for k in range(10) for b in range(5)]
OUTPUTS = [f"out{k}{side}" for k in range(10) for side in "pn"]


def top_level(models, folder):
    """The top level with the chosen blocks swapped for their behavioural models."""
    text = (ROOT / "spice/pll.spice").read_text()
    if not models:
        return "spice/pll.spice"
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in models:
            line = line.rstrip() + "_model"
        lines.append(line)
    path = folder / "pll_mixed.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def reference_sources(vddl, first=None):
    """The 100 MHz reference with one clearing edge before it, through the source impedance.

    While the reference is low the feedback edges leave DN set in the detector, and the clearing
    edge resets it half a period before the first reference edge, so that edge meets the detector
    as in a running loop. With `first` given, the edges are placed in the netlist, from `first` on
    (vref_early) and STEP later (vref_late), and vstep chooses between them; the simulator places
    time points on their corners. Without it the sources are parked until a run arms them, which
    only a run with a time step well below the edge time may do, because an altered source's corners
    are not time points.
    """
    if first is None:
        early, late, clear = 1, 1, 1
    else:
        early, late, clear = first - EDGE / 2, first + STEP - EDGE / 2, first - CLEAR - EDGE / 2
    clock = f"{EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e}"
    return [f"vref_early ref_early 0 pulse(0 {vddl} {early:.6e} {clock})",
            f"vref_late ref_late 0 pulse(0 {vddl} {late:.6e} {clock})",
            "vstep step 0 0",
            "bref ref_clock 0 v = v(step) > 0.5 ? v(ref_late) : v(ref_early)",
            f"vref_clear ref_source ref_clock pulse(0 {vddl} {clear:.6e} {EDGE:.3e} {EDGE:.3e} {CLEAR / 2:.3e} 1)",
            f"rref ref_source ref {SOURCE_OHMS}"]


def initial_state(preset, prefix, models=()):
    """Kick the ring into a travelling wave, unless it is a model."""
    lines = []
    if "ring" not in models:
        # Pull stage k harder on one side, 36 degrees on from stage k - 1, then let go
        for k in range(5):
            share = 0.5 * (1 + np.cos(2 * np.pi * k / 10))
            for side, weight in (("op", 1 - share), ("on", share)):
                amps = KICK_AMPS * weight
                lines.append(f"ikick_{side}{k} {prefix}xosc.{side}{k} 0 pwl(0 0 {KICK:.4e} 0 {KICK + 20e-12:.4e} "
                             f"{amps:.4e} {KICK + 70e-12:.4e} {amps:.4e} {KICK + 100e-12:.4e} 0)")
    return lines


def holds(preset, bias, prefix, pump, release=None, ramped=True):
    """Bench switches that hold vctrl, C1, the detector's tap, vcm, vbn, the replica's vbi and the pump's nodes.

    They open together when a run sets vrelease to 0. C1 and the tap are charged through switches,
    because .ic does not reach the capacitor inside cap_cmim behind its series resistance, and the
    pump's nodes are held at its own operating point, because its rails charge through some 10 kOhm.
    """
    ramp = f"{RAMP:.3e}"
    let_go = "1" if release is None else f"pwl(0 1 {release:.6e} 1 {release + EDGE:.6e} 0)"
    held = f"pwl(0 0 {ramp} {preset['vctrl']})" if ramped else f"{preset['vctrl']}"
    lines = [f"vpreset preset 0 {held}",
             f"vcentre centre 0 pwl(0 0 {ramp} {{vdd/2}})",
             f"vbias bias 0 pwl(0 0 {ramp} {bias:.5f})",
             f"vrelease release 0 {let_go}",
             f"spreset preset {prefix}vctrl release 0 preset_switch",
             f"szero preset {prefix}xlf.zero release 0 preset_switch",
             f"stap preset {prefix}xduty.meanctrl release 0 preset_switch",
             f"scentre centre {prefix}vcm release 0 preset_switch",
             f"sbias bias {prefix}vbn release 0 preset_switch",
             f"sbiasi bias {prefix}xreplica.vbi release 0 preset_switch",
             ".model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14"]
    for name, value in pump:
        lines += [f"vpump_{name} pump_{name} 0 pwl(0 0 {ramp} {value})",
                  f"spump_{name} pump_{name} {prefix}xcp.{name} release 0 preset_switch"]
    return lines


def codes_lines(codes):
    """Static codes through kit inverters on the bench's logic supply."""
    lines = []
    for name, value in codes.items():
        lines.append(f"vcode_{name} code_{name}_in 0 {{{'0' if value else 'vddl'}}}")
        lines.append(f"xcode_{name} {name} code_{name}_in vddl_code 0 sg13g2_inv_1")
    return lines


def deck_body(ctx, preset, bias, pump, models, stop, selectors, saves, step):
    """Bench netlist around the whole PLL, started from zero, with the reference parked and the loop held."""
    codes = dict(CODES)
    for bit in range(4):
        codes[f"b{bit}"] = (preset["range"] if bit == 3 else preset["band"] >> bit) & 1
    lines = []

    # Raise every supply from zero; the run starts from zero on every node (uic)
    ramp = f"{RAMP:.3e}"
    lines += [f"vdda vdda 0 pwl(0 0 {ramp} {{vdd}})", f"vddl vddl 0 pwl(0 0 {ramp} {{vddl}})",
              f"vdda_load vdda_load 0 pwl(0 0 {ramp} {{vdd}})", f"vddl_code vddl_code 0 pwl(0 0 {ramp} {{vddl}})"]
    lines += codes_lines(codes)
    lines.append("vcode_trim code_trim_in 0 {vddl}")
    lines.append("xcode_trim trim code_trim_in vddl_code 0 sg13g2_inv_1")
    lines += reference_sources(ctx.vddl)

    # Feedback load: the logic's counter input
    lines.append("xfb_load fb_load fb vddl_code 0 sg13g2_inv_1")
    lines.append("cdec dec 0 5f")

    # PLL
    ports = ["vdda", "vddl", "0", "ref", "fb"] + [f"b{bit}" for bit in range(4)] + \
        ["m0", "m1", "u0", "u1", "u2", "hold", "s0", "s1", "s2", "s3", "swap", "clk", "dec"] + \
        ["trim"] * len(TRIMS) + OUTPUTS
    lines.append("xpll " + " ".join(ports) + " pll")

    # Selector loads on their own supply
    for k in range(10):
        if selectors:
            lines.append(f"xselector{k} vdda_load 0 out{k}p out{k}n selector")
        else:
            lines.append(f"cselector{k}p out{k}p 0 40f")
            lines.append(f"cselector{k}n out{k}n 0 40f")

    lines += holds(preset, bias, "xpll.", pump)
    lines += initial_state(preset, "xpll.", models)
    # KLU solves the same iterations as the default solver in about 15% less CPU time on the whole deck
    lines += [".options method=trap klu",
              f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
              f".save {' '.join(saves)}"]
    return "\n".join(lines)


class Run:
    """One loop transient steered through its pauses: find a feedback edge, arm the reference, let go, step."""

    def __init__(self, ctx, session, saves, table):
        self.ctx, self.session, self.saves, self.table = ctx, session, saves, table
        self.level = ctx.vddl / 2
        self.first = None
        self.release = None
        self.step_at = None
        self.data = None

    def read(self, everything=False):
        """The saved vectors so far; between checks only the two clocks, to keep the writes short."""
        vectors = self.saves if everything else ["v(ref)", "v(fb)"]
        self.data = self.session.table(vectors, self.table)
        return self.data

    def edges(self, name):
        return pllmeasure.crossings(self.data["time"], self.data[name], self.level, "rise")

    def arm(self, after, period):
        """Run to the first feedback edge after `after`, then place the reference INITIAL_ERROR ahead of
        the next one, which comes a feedback period later, with the clearing edge between them."""
        until = after
        while True:
            until += SEARCH
            self.session.advance(until)
            self.read()
            found = self.edges("v(fb)")
            found = found[found > after]
            if found.size:
                break
            if until > after + 3 * PERIOD:
                raise SimulationError(f"no feedback edge within {3 * PERIOD * 1e9:g} ns after {after * 1e9:g} ns")
        edge = float(found[0])
        now = float(self.data["time"][-1])
        self.first = edge + period - INITIAL_ERROR
        clear = max(now + 0.5e-9, self.first - CLEAR)
        if clear > self.first - 2e-9:
            raise SimulationError("the run passed the feedback edge too late to clear the detector")
        self.place(self.first)
        self.session.command(f"alter vref_clear pulse = [ 0 {self.ctx.vddl} {clear - EDGE / 2:.6e} {EDGE:.3e} "
                             f"{EDGE:.3e} {CLEAR / 2:.3e} 1 ]")
        self.release = self.first - RELEASE
        self.session.advance(self.release)
        self.session.command("alter vrelease dc = 0")
        print(f"loop: feedback edge at {edge * 1e9:.3f} ns, reference from {self.first * 1e9:.3f} ns, released",
              file=sys.stderr, flush=True)

    def place(self, first):
        """Rising reference edges centred on first + k periods."""
        self.session.command(f"alter vref_early pulse = [ 0 {self.ctx.vddl} {first - EDGE / 2:.6e} {EDGE:.3e} "
                             f"{EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e} ]")

    def start(self, first):
        """Run to the release of a deck whose reference was placed in the netlist."""
        self.first = first
        self.release = first - RELEASE
        self.session.advance(self.release + EDGE)

    def errors(self, everything=False):
        """Phase error t_fb - t_ref at every reference edge from the first."""
        self.read(everything)
        ref = self.edges("v(ref)")
        ref = ref[ref > self.first - CLEAR / 2]
        if ref.size < 2:
            return np.array([]), np.array([])
        return pllmeasure.phase_errors(ref, self.edges("v(fb)"))

    def step(self):
        """Move to the reference that is STEP later, while both are low."""
        now = float(self.data["time"][-1])
        edges = self.first + PERIOD * np.arange(0, (now - self.first) / PERIOD + 3)
        low = float(edges[edges - 2e-9 > now + 0.1e-9][0]) - 2e-9
        self.session.advance(low)
        self.session.command("alter vstep dc = 1")
        self.step_at = low + 2e-9
        print(f"loop: reference delayed by {STEP * 1e12:.0f} ps from {self.step_at * 1e9:.1f} ns",
              file=sys.stderr, flush=True)

    def until_settled(self, since):
        """Advance until the error's slope over CYCLES cycles has stayed under SLOPE_LIMIT a cycle for
        SLOPE_WINDOWS windows in a row, counting only cycles after `since`; fail past LATEST. Returns the
        slope over the last of those windows and the time of the reference edge that ends it.

        One window alone would pass at the extreme of an overshoot. Each advance runs only the cycles
        that the rule still needs, so the run stops at the first edge where the rule holds.
        """
        until = self.session.stopped
        while True:
            times, errors = self.errors()
            after = errors[times > since]
            edges = times[times > since]
            found = first_settled(after)
            if found is not None:
                return settled_slope(after[:found + 1]), float(edges[found])
            now = float(self.data["time"][-1])
            if now > LATEST:
                late = settled_slope(after) * 1e12 if after.size >= CYCLES else float("nan")
                raise SimulationError(f"the error still moves {late:.3f} ps a cycle at {LATEST * 1e6:g} us")
            until += cycles_needed(after) * PERIOD
            self.session.advance(until)


def calm_windows(errors):
    """For each edge, how many windows of CYCLES cycles in a row, ending there, have a slope under SLOPE_LIMIT."""
    run, counts = 0, []
    for end in range(len(errors)):
        calm = end + 1 >= CYCLES and abs(settled_slope(errors[:end + 1])) < SLOPE_LIMIT
        run = run + 1 if calm else 0
        counts.append(run)
    return counts


def first_settled(errors):
    """Index of the first edge where the last SLOPE_WINDOWS windows are calm, with at least
    CYCLES + SLOPE_WINDOWS cycles counted, or None."""
    for end, run in enumerate(calm_windows(errors)):
        if end + 1 >= CYCLES + SLOPE_WINDOWS and run >= SLOPE_WINDOWS:
            return end
    return None


def cycles_needed(errors):
    """The fewest further cycles after which the settling rule could hold."""
    counts = calm_windows(errors)
    short = CYCLES + SLOPE_WINDOWS - len(errors)
    calm = counts[-1] if counts else 0
    return max(1, short, SLOPE_WINDOWS - calm)


def settled_slope(errors):
    """Slope of the error over the last CYCLES cycles, seconds a cycle."""
    tail = np.asarray(errors)[-CYCLES:]
    if tail.size < CYCLES:
        raise pllmeasure.MeasurementError(f"{tail.size} cycles, {CYCLES} needed for the slope")
    return float(np.polyfit(np.arange(tail.size), tail, 1)[0])


def main():
    import loopsplit
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="", help="blocks to run as behavioural models, comma-separated, or all")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the run in seconds")
    parser.add_argument("--name", default="loop", help="name of the run files")
    options = parser.parse_args()
    models = BLOCKS if options.model == "all" else [name for name in options.model.split(",") if name]
    unknown = set(models) - set(BLOCKS)
    if unknown:
        raise SimulationError(f"no such block: {', '.join(sorted(unknown))}")

    ctx = Context()
    preset = loopsplit.find_preset(ctx)
    includes = [top_level(models, ctx.folder), "spice/oscillator.spice", "benches/selector.spice"]
    includes += [f"model/{name}_model.spice" for name in models]
    bias = loopsplit.replica_bias(ctx)
    pump = loopsplit.pump_state(ctx, preset["vctrl"])
    saves = ["v(ref)", "v(fb)", "v(xpll.xosc.op0)", "v(xpll.xosc.on0)", "v(xpll.vctrl)", "i(vdda)", "i(vddl)"]
    body = deck_body(ctx, preset, bias, pump, models, options.stop + 2 * PERIOD, True, saves, 1 / (50 * F_OUT))
    session = ctx.session(options.name, ctx.deck("PLL loop from a preset lock point", body, includes), minutes=720)
    try:
        run = Run(ctx, session, saves, f"{options.name}.txt")
        run.arm(SETTLE, RATIO / preset["f0"])
        run.session.advance(options.stop)
        times, errors = run.errors(everything=True)
    finally:
        session.close()
    data = run.data
    window = (options.stop - CYCLES / F_REF, options.stop)
    oscillator = data["v(xpll.xosc.op0)"] - data["v(xpll.xosc.on0)"]
    edges = pllmeasure.crossings(data["time"], oscillator, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    np.savetxt(ctx.folder / f"{options.name}_errors.txt", np.column_stack([times, errors]), header="time error")
    figure("hold_err_ps", pllmeasure.hold_error(times, errors, CYCLES) * 1e12)
    figure("static_err_ps", pllmeasure.static_error(times, errors, CYCLES) * 1e12)
    figure("ref_spur_dbc", pllmeasure.ref_spur_dbc(edges, F_REF))
    figure("power_mw", pllmeasure.power_mw(data["time"], [data["i(vdda)"], data["i(vddl)"]], [ctx.vdd, ctx.vddl],
                                           *window))
    figure("freq_ghz", pllmeasure.frequency(data["time"], oscillator, 0.0, *window) * 1e-9)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, pllmeasure.MeasurementError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        sys.exit(1)
