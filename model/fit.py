"""Model parameters from block decks at the corner"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import divchain  # noqa: E402
import pfd  # noqa: E402
import ringpoints  # noqa: E402
from spicerun import SimulationError  # noqa: E402
from pllmeasure import MeasurementError, crossings, read_table  # noqa: E402

F_REF = 100e6
TARGETS = (2.4e9, 2.8e9, 3.2e9)
HALF_WINDOW = 0.4
BANDS = range(8)
RANGES = (0, 1)
PREDICTION_MARGIN = 0.03
SKEWS = (-20e-12, 0.0, 20e-12)
PUMP_STEP = 0.025
CHAIN_SETTLE = 4e-9
CHAIN_STEPS = 30

# Bias of the ring bench: replica and the pump's reference diode
BIAS = "\n".join(["xreplica vdda vss vbn iref replica",
                  "xpumpref iref iref vdda vdda sg13_hv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u"])


# Control window

def window(ctx):
    """(low, centre, high) of the control window, vcm +- 0.4 V with vcm = vdda / 2."""
    vcm = ctx.vdd / 2
    return vcm - HALF_WINDOW, vcm, vcm + HALF_WINDOW


def key(range_bit, band):
    return f"{range_bit}{band:03b}"


# Oscillator fit

def quadratic(points, vref):
    """Coefficients (a0, a1, a2) of f = a0 + a1 (v - vref) + a2 (v - vref)^2, least squares, three points or more."""
    controls = np.array([p["vctrl"] for p in points], dtype=float)
    freqs = np.array([p["freq"] for p in points], dtype=float)
    if controls.size < 3 or np.unique(np.round(controls, 6)).size < 3:
        raise MeasurementError(f"{controls.size} control points, three distinct ones needed for a quadratic")
    a2, a1, a0 = np.polyfit(controls - vref, freqs, 2)
    return float(a0), float(a1), float(a2)


def frequency(coefficients, vref, vctrl):
    a0, a1, a2 = coefficients
    u = np.asarray(vctrl, dtype=float) - vref
    return a0 + a1 * u + a2 * u * u


def slope(coefficients, vref, vctrl):
    """Kvco in Hz/V at vctrl."""
    _, a1, a2 = coefficients
    return a1 + 2 * a2 * (vctrl - vref)


def lock_vctrl(coefficients, vref, target, low, high):
    """The vctrl inside [low, high] where the quadratic gives target, or None."""
    a0, a1, a2 = coefficients
    roots = np.roots([a2, a1, a0 - target]) if abs(a2) > 0 else np.array([(target - a0) / a1])
    found = [float(r.real) + vref for r in np.atleast_1d(roots)
             if abs(r.imag) < 1e-9 and low - 1e-9 <= r.real + vref <= high + 1e-9
             and slope(coefficients, vref, r.real + vref) > 0]
    return min(found, key=lambda v: abs(v - vref)) if found else None


def band_fit(ctx, measured):
    """A fitted band from measure_ring's result: coefficients about vcm and the measured points."""
    low, vcm, high = window(ctx)
    return {"range": measured["range"], "band": measured["band"], "vref": vcm, "window": [low, high],
            "coefficients": list(quadratic(measured["points"], vcm)), "points": measured["points"]}


def swing_at(fitted, vctrl):
    points = sorted(fitted["points"], key=lambda p: p["vctrl"])
    return float(np.interp(vctrl, [p["vctrl"] for p in points], [p["swing"] for p in points]))


def holds(fitted, target):
    """Lock vctrl of target inside the window, or None when the band cannot hold it."""
    low, high = fitted["window"]
    ends = frequency(fitted["coefficients"], fitted["vref"], [low, high])
    if not ends[0] <= target <= ends[1]:
        return None
    return lock_vctrl(fitted["coefficients"], fitted["vref"], target, low, high)


def measure_band(ctx, range_bit, band, span=None, temp=None, nodeset=None):
    """One setting at the window's ends and centre, fitted."""
    controls = list(window(ctx))
    measured = ringpoints.measure_ring(ctx, [(range_bit, band, controls, span)], temp=temp, nodeset=nodeset)[0]
    return band_fit(ctx, measured)


def temperature_fits(ctx, range_bit, band, temperatures=(-40.0, 125.0)):
    """Quadratic fits of one band at the corner's process and supply, at -40 C and 125 C, for a temperature ramp."""
    nodeset = {t: ringpoints.ring.seed(ctx, cold=t < 0) for t in temperatures}
    return {t: measure_band(ctx, range_bit, band, temp=t, nodeset=nodeset[t]) for t in temperatures}


class Survey:
    """Every band that can hold a target inside the window, each measured at three points.

    Bands rise in frequency with the band code inside a range. A band is measured at three points
    when the measured ones around it predict that it holds a target with a margin, and otherwise
    at the one window end that decides it. A band counts as holding no target only when measured
    window ends prove it: its own, or those of a band beyond it in the same range.
    """

    def __init__(self, ctx, targets=TARGETS):
        self.ctx = ctx
        self.targets = sorted(targets)
        self.low, self.vcm, self.high = window(ctx)
        self.full = {}
        self.single = {}
        self.start = ringpoints.start_point(ctx, ringpoints.ring.seed(ctx))

    def known(self, range_bit, band, vctrl):
        """Measured frequency at a window point, or None."""
        if (range_bit, band) in self.full:
            fitted = self.full[(range_bit, band)]
            return float(frequency(fitted["coefficients"], fitted["vref"], vctrl))
        point = self.single.get((range_bit, band, round(vctrl, 6)))
        return None if point is None else point["freq"]

    def band_step(self, range_bit):
        """Measured ratio between neighbouring bands at vcm, or the first guess."""
        bands = sorted(b for r, b in self.full if r == range_bit)
        if len(bands) < 2:
            return ringpoints.BAND_STEP
        first, last = self.full[(range_bit, bands[0])], self.full[(range_bit, bands[-1])]
        ratio = frequency(last["coefficients"], self.vcm, self.vcm) / frequency(first["coefficients"], self.vcm,
                                                                                 self.vcm)
        return float(ratio ** (1 / (bands[-1] - bands[0])))

    def predict(self, range_bit, band, vctrl):
        """Frequency at a window point from the nearest measured band of the range, else the first guess
        corrected by the bands measured so far."""
        value = self.known(range_bit, band, vctrl)
        if value is not None:
            return value
        step = self.band_step(range_bit)
        measured = [(b, self.known(range_bit, b, vctrl)) for b in BANDS]
        measured = [(b, f) for b, f in measured if f is not None]
        if measured:
            nearest, value = min(measured, key=lambda item: (abs(item[0] - band), item[0]))
            return value * step ** (band - nearest)
        low, high = ringpoints.guess(self.ctx, range_bit, band)
        guessed = low if vctrl < self.vcm else (high if vctrl > self.vcm else float(np.sqrt(low * high)))
        return guessed * self.guess_error()

    def guess_error(self):
        """Measured over guessed frequency at vcm, over every band measured so far, or 1."""
        ratios = [frequency(f["coefficients"], f["vref"], self.vcm) / np.sqrt(np.prod(ringpoints.guess(self.ctx, r, b)))
                  for (r, b), f in self.full.items()]
        return float(np.mean(ratios)) if ratios else 1.0

    def tight(self, range_bit, band):
        """Predicted span for the deck's schedule once any band is measured, else None."""
        if not self.full:
            return None
        return (self.predict(range_bit, band, self.low), self.predict(range_bit, band, self.high))

    def measure(self, requests):
        """One request through the ring decks, each started from the operating point of the deck before."""
        measured = ringpoints.measure_ring(self.ctx, requests, nodeset=self.start.nodeset(), starts=self.start.lines())
        self.start.passed()
        return measured[0]

    def measure_full(self, range_bit, band):
        """Measure a band at the window's ends and centre, taking a point that a single deck already read."""
        done = self.single_points(range_bit, band)
        missing = [v for v in window(self.ctx) if round(v, 4) not in {round(p["vctrl"], 4) for p in done}]
        reused = f", {len(done)} of them read alone before" if done else ""
        print(f"# survey: range bit {range_bit} band {band} at three points{reused}", flush=True)
        measured = self.measure([(range_bit, band, missing, self.tight(range_bit, band))])
        measured["points"] = sorted(measured["points"] + done, key=lambda p: p["vctrl"])
        fitted = band_fit(self.ctx, measured)
        self.full[(range_bit, band)] = fitted
        freqs = [p["freq"] / 1e9 for p in fitted["points"]]
        print(f"# survey: {key(range_bit, band)}: " + " ".join(f"{f:.4f}" for f in freqs) + " GHz", flush=True)

    def measure_single(self, range_bit, band, vctrl):
        print(f"# survey: range bit {range_bit} band {band} at {vctrl:.3f} V alone", flush=True)
        predicted = self.predict(range_bit, band, vctrl)
        measured = self.measure([(range_bit, band, [vctrl], (predicted, predicted))])
        value = measured["points"][0]["freq"]
        self.single[(range_bit, band, round(vctrl, 6))] = measured["points"][0]
        print(f"# survey: {key(range_bit, band)}: {value / 1e9:.4f} GHz at {vctrl:.3f} V", flush=True)

    def single_points(self, range_bit, band):
        return [point for (r, b, _), point in self.single.items() if (r, b) == (range_bit, band)]

    def outside(self, range_bit, band):
        """True when measured window ends prove that a band holds no target.

        The top of a band is at most the measured top of any higher band of its range, and its
        bottom at least the measured bottom of any lower one.
        """
        tops = [self.known(range_bit, b, self.high) for b in BANDS if b >= band]
        bottoms = [self.known(range_bit, b, self.low) for b in BANDS if b <= band]
        tops = [f for f in tops if f is not None]
        bottoms = [f for f in bottoms if f is not None]
        return (bool(tops) and min(tops) < self.targets[0]) or (bool(bottoms) and max(bottoms) > self.targets[-1])

    def next_step(self, range_bit):
        """The next deck for a range: ('full', band), ('single', band, vctrl), or None when all is decided."""
        done = [b for r, b in self.full if r == range_bit]
        order = sorted((b for b in BANDS if (range_bit, b) not in self.full and not self.outside(range_bit, b)),
                       key=lambda b: (min(abs(b - d) for d in done), b))
        for band in order:
            ends = {}
            for vctrl in (self.low, self.high):
                value = self.known(range_bit, band, vctrl)
                margin = 0.0 if value is not None else PREDICTION_MARGIN
                ends[vctrl] = (self.predict(range_bit, band, vctrl), margin)
            (low, low_margin), (high, high_margin) = ends[self.low], ends[self.high]
            if any(low * (1 + low_margin) <= t <= high * (1 - high_margin) for t in self.targets):
                return ("full", band)
            unknown = [v for v, (_, margin) in ends.items() if margin > 0]
            if unknown:
                nearest = min(unknown, key=lambda v: min(abs(np.log(ends[v][0] / t)) for t in self.targets))
                return ("single", band, nearest)
        return None

    def run(self):
        for range_bit in RANGES:
            first = min(BANDS, key=lambda b: abs(np.log(self.predict(range_bit, b, self.vcm) /
                                                         np.sqrt(self.targets[0] * self.targets[-1]))))
            self.measure_full(range_bit, first)
            while True:
                step = self.next_step(range_bit)
                if step is None:
                    break
                if step[0] == "full":
                    self.measure_full(range_bit, step[1])
                else:
                    self.measure_single(range_bit, step[1], step[2])
        return self

    def holds_any(self, range_bit, band):
        return any(holds(self.full[(range_bit, band)], t) is not None for t in self.targets)

    def holding(self, target):
        """[(fitted band, lock vctrl)] of every measured band that holds target."""
        found = []
        for (range_bit, band), fitted in sorted(self.full.items()):
            vctrl = holds(fitted, target)
            if vctrl is not None:
                found.append((fitted, vctrl))
        return found


def search_choice(holding, target):
    """The band that the band search keeps: vcm frequency nearest the target."""
    if not holding:
        return None
    return min(holding, key=lambda item: abs(np.log(item[0]["coefficients"][0] / target)))


# Pump and detector

def pump_currents(ctx):
    """UP and DN currents of the transistor pump at 7 units, over the window and 50 mV beyond, from DC sweeps."""
    low, _, high = window(ctx)
    start, stop = low - 0.05, high + 0.05
    lines = pfd.supplies(ctx)
    for side, (up, dn) in {"up": (1, 0), "dn": (0, 1)}.items():
        values = dict(pfd.UNITS, up=up, upb=1 - up, dn=dn, dnb=1 - dn, hold=0)
        lines += [f"* Pump with {side} alone"] + pfd.codes(ctx, side, values)
        lines += [f"iref{side} iref{side} 0 20u",
                  f"xcp{side} vdda vddl 0 {side}up {side}upb {side}dn {side}dnb iref{side} "
                  f"{side}u0 {side}u1 {side}u2 {side}hold ctrl{side} vcm{side} cp",
                  f"vm{side} vctrl ctrl{side} 0"]
    table = ctx.folder / "model_pump_dc.txt"

    # Sweep down from above the window, because the operating point below it does not always converge
    lines += [f"vctrl vctrl 0 {ctx.vdd / 2:.4f}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"dc vctrl {stop:.4f} {start - 1e-6:.6f} -{PUMP_STEP}",
              f"wrdata {table} i(vmup) i(vmdn)", ".endc"]
    ctx.run("model_pump_dc", ctx.deck("Pump currents over the window, 7 units", "\n".join(lines)))
    data = read_table(table, ordered=False)
    order = np.argsort(data["v-sweep"])
    up, dn = -data["i(vmup)"][order], data["i(vmdn)"][order]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise SimulationError("the pump current has the wrong sign somewhere in the window")
    return {"vctrl": [float(v) for v in data["v-sweep"][order]], "up": [float(i) for i in up],
            "dn": [float(i) for i in dn]}


def current_at(pump, vctrl):
    """(UP, DN) current in A at vctrl, interpolated on the DC sweep."""
    return (float(np.interp(vctrl, pump["vctrl"], pump["up"])), float(np.interp(vctrl, pump["vctrl"], pump["dn"])))


def pump_charge(ctx, vctrl, skews=(-20e-12, 0.0, 20e-12)):
    """Charge per reference cycle against fb delay, from the PFD deck with the pump as load at a held vctrl.

    One transient of the detector bench steps the fb delay through the skews, with both inputs driven
    as the counter drives fb. Returns the zero-charge fb delay (offset) and the charge gain (slope of
    charge against delay, in A) on the segment that brackets it, and the reset overlap from the cycle
    with both edges together.
    """
    skews = list(skews)
    if 0.0 not in skews:
        raise SimulationError("the pump runs need one cycle with both edges together for the overlap")
    ref_times = [pfd.START + k * pfd.PERIOD for k in range(pfd.WARMUP + len(skews))]
    offsets = [0.0] * pfd.WARMUP + skews
    fb_times = [time + skew for time, skew in zip(ref_times, offsets)]
    name = f"model_pump_{int(round(vctrl * 1000))}"
    cycles, wave, _ = pfd.run_cycles(ctx, name, f"Phase detector and pump at {vctrl:.3f} V", vctrl, ref_times, fb_times)
    done = [cycle["skew"] for cycle in cycles]
    charges = [cycle["charge"] for cycle in cycles]
    for skew, charge in zip(done, charges):
        print(f"# pump at {vctrl:.3f} V, fb late by {skew * 1e12:+.1f} ps: {charge * 1e15:+.3f} fC a cycle", flush=True)
    together = ref_times[pfd.WARMUP + skews.index(0.0)]
    overlap = pfd.overlap_of(wave["time"], wave, ctx.vddl / 2, together)
    offset, gain = pfd.zero_charge(done, charges)
    order = np.argsort(done)
    return {"vctrl": float(vctrl), "offset": float(offset), "gain": float(gain), "overlap": overlap,
            "skews": [done[k] for k in order], "charges": [charges[k] for k in order]}


# Filter

def filter_values(ctx):
    """R1, C1 and C2 of the lf cell at the corner: R1 from an operating point, C1 + C2 and C2 from AC runs.

    One copy has its inner node (between R1 and C1) grounded by a source, so it shows R1 at DC and
    C2 alone in AC; the other shows C1 + C2 at 1 kHz.
    """
    bias = ctx.vdd / 2
    table = ctx.folder / "model_filter_ac.txt"
    body = "\n".join([
        f"vwhole whole 0 dc {bias:.4f} ac 1",
        "xwhole whole 0 lf",
        f"vshunt shunt 0 dc {bias:.4f} ac 1",
        "xshunt shunt 0 lf",
        "vinner xshunt.zero 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vshunt) i(vinner)",
        "let resistance = -v(shunt) / i(vshunt)",
        "print resistance",
        "ac dec 1 1k 1meg",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} imag(i(vwhole)) imag(i(vshunt))",
        ".endc"])
    log = ctx.run("model_filter", ctx.deck("Loop filter at the corner, operating point and AC", body))
    found = re.search(r"(?m)^resistance\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError("the filter run printed no resistance")
    r1 = float(found.group(1))
    data = read_table(table)
    freq = data["frequency"]
    whole = -data["imag(i(vwhole))"] / (2 * np.pi * freq)
    shunt = -data["imag(i(vshunt))"] / (2 * np.pi * freq)
    total, c2 = float(whole[0]), float(shunt[-1])
    if not (r1 > 0 and c2 > 0 and total > c2):
        raise SimulationError(f"the filter gave R1 {r1:g}, C1 + C2 {total:g} and C2 {c2:g}")
    return {"r1": r1, "c1": total - c2, "c2": c2}


# Divider chain

def divider_delay(ctx, f_in):
    """Delay from a ring edge to the rising feedback edge that it causes, through the whole chain at ratio 32.

    The tap buffer, both dividers and the converter run from a CML source with the replica, the
    converter loaded by a copy of the counter's clock input; the counter runs in a deck of its own
    from a clock with the converter's measured edges, loaded by the detector's input and the
    logic's counter. Each stage's delay is read from its output edge back to the latest input edge
    before it, which holds while every stage is faster than half its input period.
    """
    # Retry with the dividers started in one state, because the operating point fails with it at some corners
    # and without it at others
    for held in (False, True):
        try:
            chain = converter_delay(ctx, f_in, held)
            break
        except SimulationError as problem:
            if held or "operating point" not in str(problem):
                raise
            print("# divider chain: the operating point failed; running again with the dividers held in one state",
                  flush=True)
    counter = counter_delay(ctx, 4 / f_in, chain["rise"], chain["fall"])
    stages = dict(chain["stages"], tspc=counter)
    return {"delay": float(sum(stages.values())), "stages": stages}


def converter_delay(ctx, f_in, held):
    """Tap buffer, dividers and converter with the replica: each stage's delay and the converter's edges.

    held starts the dividers in one state through a nodeset.
    """
    period = 1 / f_in
    stop = CHAIN_SETTLE + 12.37 * period
    step = min(period / (CHAIN_STEPS + 0.3183), divchain.LONGEST_STEP)
    table = ctx.folder / "model_chain.txt"
    lines = ["vdda vdda 0 {vdd}", "vddl vddl 0 {vddl}", "vss vss 0 0", BIAS, ringpoints.ring.seed(ctx),
             divchain.cml_clock(f_in, "inp", "inn"),
             "xtap vdda vss inp inn ckp ckn vbn tapbuf",
             "xdiv1 vdda vss ckp ckn q1p q1n vbn div2",
             "xdiv2 vdda vss q1p q1n q2p q2n vbn div2",
             "xconv vdda vddl vss q2p q2n clock vbn cml2cmos",
             "",
             "* Copy of the counter's clock input",
             "xclockp clockb clock vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06",
             "xclockn clockb clock vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06",
             "xclockbp clocki clockb vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 "
             "ps=8.68e-06",
             "xclockbn clocki clockb vss vss sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06",
             "",
             "* Wiring as in the top level",
             "cwq1p q1p vss 5f   $ wire estimate",
             "cwq1n q1n vss 5f   $ wire estimate",
             "cwq2p q2p vss 5f   $ wire estimate",
             "cwq2n q2n vss 5f   $ wire estimate",
             "cwclock clock vss 5f   $ wire estimate",
             "",
             "* Start the dividers in one state" if held else "",
             ".nodeset v(q1p)={vdd} v(q1n)={vdd-0.4} v(q2p)={vdd} v(q2n)={vdd-0.4}" if held else "",
             ".options method=trap",
             ".control",
             "set num_threads=1",
             f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=12",
             f"wrdata {table} v(inp)-v(inn) v(ckp)-v(ckn) v(q1p)-v(q1n) v(q2p)-v(q2n) v(clock)",
             ".endc"]
    ctx.run("model_chain", ctx.deck(f"Divider chain to the converter at {f_in / 1e9:.3f} GHz", "\n".join(lines)))
    data = divchain.waveforms(table)
    names = list(data)
    time = data["time"]
    stages = [("source", names[1], 0.0, "both"), ("tapbuf", names[2], 0.0, "both"),
              ("div1", names[3], 0.0, "both"), ("div2", names[4], 0.0, "both"),
              ("cml2cmos", names[5], ctx.vddl / 2, "rise")]
    found = trace_delay(time, data, stages, CHAIN_SETTLE)
    clock = data[names[5]]
    rise = edge_time(time, clock, 0.1 * ctx.vddl, 0.9 * ctx.vddl, "rise", CHAIN_SETTLE)
    fall = edge_time(time, clock, 0.9 * ctx.vddl, 0.1 * ctx.vddl, "fall", CHAIN_SETTLE)
    return dict(found, rise=rise, fall=fall)


def edge_time(time, wave, first, second, edge, settle):
    """Mean 10 to 90% (or 90 to 10%) time of the edges after settle."""
    starts = crossings(time, wave, first, edge)
    ends = crossings(time, wave, second, edge)
    starts = starts[starts > settle]
    pairs = [ends[ends > t][0] - t for t in starts if np.any(ends > t)]
    if not pairs:
        raise MeasurementError(f"no {edge} edge of the converter after {settle:g} s")
    return float(np.mean(pairs))


def counter_delay(ctx, period, rise, fall):
    """The counter at ratio 8 from a clock with the converter's edges; clock edge to rising feedback edge."""
    stop = 3.1 * 8 * period
    step = min(period / 50.3183, divchain.LONGEST_STEP)
    table = ctx.folder / "model_counter.txt"
    ramp_rise, ramp_fall = rise / 0.8, fall / 0.8
    width = period / 2 - (ramp_rise + ramp_fall) / 2
    lines = ["vddl vddl 0 {vddl}", "vss vss 0 0",
             "* Clock with the converter's edges through a source impedance",
             f"vclock source 0 pulse(0 {{vddl}} {period / 2:.6e} {ramp_rise:.6e} {ramp_fall:.6e} {width:.6e} "
             f"{period:.6e})",
             "rclock source clock 200",
             "cwclock clock vss 5f   $ wire estimate"]
    for name, value in {"m0": 0, "m1": 1}.items():
        lines += [f"v{name} {name}s 0 {'0' if value else '{vddl}'}", f"x{name} {name} {name}s vddl vss sg13g2_inv_1"]
    lines += ["xcount vddl vss clock m0 m1 fb tspc",
              "",
              "* Detector input and the logic's counter input on fb",
              "xpfdin pfdin fb vddl vss sg13g2_buf_1",
              "xlogic logicin fb vddl vss sg13g2_inv_1",
              "cwfb fb vss 10f   $ wire estimate",
              ".options method=trap",
              ".control",
              "set num_threads=1",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"wrdata {table} v(clock) v(fb)",
              ".endc"]
    ctx.run("model_counter", ctx.deck(f"Counter delay, clock period {period * 1e9:.3f} ns", "\n".join(lines)))
    data = divchain.waveforms(table)
    stages = [("clock", "v(clock)", ctx.vddl / 2, "rise"), ("tspc", "v(fb)", ctx.vddl / 2, "rise")]
    return trace_delay(data["time"], data, stages, 8 * period)["stages"]["tspc"]


def trace_delay(time, data, stages, settle):
    """Trace the last output edge back through each stage; returns the total and each stage's delay.

    stages is a list of (name, vector, level, edge) from input to output. Each stage's delay is
    its edge less the latest edge of the stage before, and must stay under 0.8 of the shortest
    spacing between the edges of that stage before.
    """
    edges = []
    for index, (name, vector, level, edge) in enumerate(stages):
        found = crossings(time, data[vector], level, edge)
        edges.append(found[found > settle])
        least = 1 if index == len(stages) - 1 else 2
        if edges[-1].size < least:
            raise MeasurementError(f"{name}: {edges[-1].size} edges after {settle:g} s, {least} needed")
    moment = edges[-1][-1]
    delays = {}
    for index in range(len(stages) - 1, 0, -1):
        before = edges[index - 1][edges[index - 1] < moment]
        if before.size < 2:
            raise MeasurementError(f"no {stages[index - 1][0]} edge before the {stages[index][0]} edge at {moment:g}")
        spacing = float(np.min(np.diff(edges[index - 1])))
        delay = moment - before[-1]
        if delay > 0.8 * spacing:
            raise MeasurementError(f"{stages[index][0]} delay {delay:g} s is not short of its input edge spacing "
                                   f"{spacing:g} s, so its input edge is ambiguous")
        delays[stages[index][0]] = float(delay)
        moment = before[-1]
    return {"delay": float(sum(delays.values())), "stages": delays}


# One band and the parts

def band_params(ctx, range_bit, band, ratio=32, f_ref=F_REF, temp=None):
    """Fitted parameters of one band and of the pump, detector, filter and divider chain at the corner.

    The band is measured at the window's ends and centre, the pump's charge at the band's lock
    vctrl for ratio x f_ref. Returns the params dict that simulate() takes. Raises when the band
    cannot hold ratio x f_ref inside the window.
    """
    fitted = measure_band(ctx, range_bit, band, temp=temp)
    target = ratio * f_ref
    vctrl = holds(fitted, target)
    if vctrl is None:
        raise SimulationError(f"band {key(range_bit, band)} cannot hold {target / 1e9:.2f} GHz inside the window")
    return parts(ctx, {key(range_bit, band): fitted}, vctrl, target)


def parts(ctx, bands, vctrl, target):
    """The params dict: the given fitted bands, the pump at vctrl, the filter and the divider chain at target."""
    low, vcm, high = window(ctx)
    pump = pump_currents(ctx)
    charge = pump_charge(ctx, vctrl)
    return {"corner": ctx.corner, "temp": ctx.temp, "vdd": ctx.vdd, "vddl": ctx.vddl, "vcm": vcm,
            "window": [low, high], "bands": bands, "pump": dict(pump, **{"charge": charge}),
            "filter": filter_values(ctx), "divider": divider_delay(ctx, target)}


def pump_gain(params, vctrl):
    """Charge gain at vctrl: the measured gain at its own vctrl, scaled by the DC current."""
    pump = params["pump"]
    charge = pump["charge"]
    here = sum(current_at(pump, vctrl)) / 2
    there = sum(current_at(pump, charge["vctrl"])) / 2
    return charge["gain"] * here / there
