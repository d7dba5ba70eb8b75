"""Random jitter budget"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import ring  # noqa: E402
import ringpoints  # noqa: E402
from spicerun import SimulationError  # noqa: E402
from pllmeasure import MeasurementError, crossings, read_raw, read_table  # noqa: E402

F_REF = 100e6
BAND = (10e3, 40e6)
GRID_POINTS = 2000
NOISE_SWEEP = (1e3, 1e9, 4)
STAGE_SWEEP = (1e3, 1e11, 5)
PHASES = 5

# Kick run of the ring
KICKS = 20
STEPS_PER_PERIOD = 100
START_PERIODS = 10
BASE_PERIODS = 4
KICK_SPACING = 2
KICK_GUARD = 1.0
KICK_WIDTH = 1 / 20
KICK_SHARE = 0.02
NODE_CAPACITANCE = 150e-15
HARMONICS = 6

# Step of vbn after the kicks
VBN_STEP = 10e-3
VBN_SETTLE = 4
VBN_MEASURE = 6

# Bias points of one cycle for the ring's .noise
BIAS_POINTS = 20

# Word of ngspice's notes when an operating point needed gmin or source stepping
STEPPING = "stepping"

# Edge path stages and the reference edge
REFERENCE_RISE = 100e-12

SOURCES = ("ring devices", "vbn bias", "pump", "vcm", "filter", "pfd", "dividers")


# Spectra and integration

def log_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.logspace(np.log10(low), np.log10(high), points)


def resample(f, density, grid):
    """A positive spectral density on another frequency grid, interpolated in log-log."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError("a spectrum needs two or more increasing frequencies")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("a spectral density must be finite and positive")
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise MeasurementError(f"the spectrum covers {f[0]:g} to {f[-1]:g} Hz, not {grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))


def integrated_jitter(f, phase_density, f_out, band=BAND):
    """RMS time jitter (s) of a one-sided phase noise density (rad^2/Hz) integrated over band at f_out."""
    grid = log_grid(*band)
    density = resample(f, phase_density, grid)
    return float(np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f_out))


def free_running(rate_density, f):
    """Phase density (rad^2/Hz) of an oscillator whose phase rate (rad/s) has the given one-sided density."""
    return np.asarray(rate_density, dtype=float) / (2 * np.pi * np.asarray(f, dtype=float)) ** 2


def sampled_edges(sigma, f_ref=F_REF):
    """One-sided density (rad^2/Hz) of the reference-rate phase of edges with white timing jitter sigma (s)."""
    return (2 * np.pi * f_ref * sigma) ** 2 * 2 / f_ref


def single_sideband(phase_density):
    """L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# Loop shaping of each kind of source

def shaped(case, kind, f, density):
    """Output phase density (rad^2/Hz) of a source density through the loop.

    kind is "oscillator" (free-running phase, rad^2/Hz), "current" (A^2/Hz into vctrl), "voltage"
    (V^2/Hz at the oscillator's control input) or "input" (rad^2/Hz of the reference-rate phase).
    """
    transfer = {"oscillator": case.oscillator_shaping, "current": case.pump_shaping,
                "voltage": case.voltage_shaping, "input": case.input_shaping}
    if kind not in transfer:
        raise ValueError(f"unknown source kind {kind!r}")
    return np.abs(transfer[kind](f)) ** 2 * np.asarray(density, dtype=float)


# Impulse sensitivity function

def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients (a0, a1, b1, ..., aH, bH) of a periodic least-squares fit over phases in cycles."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise MeasurementError(f"{phases.size} ISF points for {harmonics} harmonics, "
                               f"at least {2 * harmonics + 2} needed")
    if np.ptp(np.mod(phases, 1.0)) < 0.5:
        raise MeasurementError("the ISF points cover less than half a cycle")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ np.asarray(coefficients)


def phase_steps(edge_lists, kicks, width, guard):
    """Period and the time shift of the edges after each kick, by least squares over every edge kind.

    edge_lists holds the crossing times of each kind of edge (one a period each), kicks the kick
    centres. Edges within guard after a kick's start are left out, because the ring's amplitude
    is still settling. Returns (period, shifts); a positive shift means later edges.
    """
    kicks = np.sort(np.asarray(kicks, dtype=float))
    rows, times = [], []
    kinds = len(edge_lists)
    for kind, edges in enumerate(edge_lists):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 3:
            raise MeasurementError(f"edge kind {kind} has {edges.size} edges, at least 3 needed")
        for index, time in enumerate(edges):
            starts = kicks - width / 2
            if np.any((time > starts) & (time < starts + guard)):
                continue
            row = np.zeros(kinds + 1 + kicks.size)
            row[kind] = 1.0
            row[kinds] = index
            row[kinds + 1:] = time >= starts + guard
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    if matrix.shape[0] < matrix.shape[1] + kicks.size:
        raise MeasurementError("too few edges between the kicks to fit their phase steps")
    if np.any(matrix[:, kinds + 1:].sum(axis=0) == 0):
        raise MeasurementError("a kick has no edge after it")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = np.array(times) - matrix @ solution
    return float(solution[kinds]), solution[kinds + 1:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference, period, shifts):
    """Phase in cycles of each kick after the reference edge, following the shifts of the kicks before it."""
    kicks = np.asarray(kicks, dtype=float)
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    return np.mod((kicks - reference - before) / period, 1.0)


def weighted_rate(densities):
    """Mean over the bias points of one cycle of the phase-rate density of the ISF-weighted node currents."""
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 2 or densities.shape[0] < 2:
        raise MeasurementError("the ring's noise needs two or more bias points of one cycle")
    return densities.mean(axis=0)


# Ring decks

def vbn_value(nodeset):
    found = re.search(r"v\(vbn\)=([-+0-9.eE]+)", nodeset)
    if not found:
        raise SimulationError("the replica's operating point gave no vbn")
    return float(found.group(1))


def held_loads(vbn):
    """The ring with its loads from the ring bench, with vbn from a source in place of the replica."""
    loads = ring.loads()
    replica = "xreplica vdda vss vbn iref replica"
    reference = "xpumpref iref iref vdda vdda sg13_hv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u"
    if replica not in loads or reference not in loads:
        raise SimulationError("the ring bench's loads no longer hold the replica line that the budget replaces")
    return loads.replace(replica, vbn).replace(reference, "")


def node(k, side):
    return f"xosc.{side}{k}"


def ring_nodes():
    return [node(k, side) for side in ("op", "on") for k in range(PHASES)]


def kick_schedule(period):
    """Kick centres, the end of the kicks, the vbn step times and the stop time, from a guessed period."""
    first = (START_PERIODS + BASE_PERIODS) * period
    kicks = [first + (KICK_SPACING * k + k / KICKS) * period for k in range(KICKS)]
    end = kicks[-1] + KICK_SPACING * period
    low = end
    high = low + (VBN_SETTLE + VBN_MEASURE) * period
    stop = high + (VBN_SETTLE + VBN_MEASURE) * period
    return kicks, end, low, high, stop


def ring_start(ctx):
    """The survey ring decks' .nodeset and start lines, less the replica that these decks replace by a source."""
    start = ringpoints.start_point(ctx, ring.seed(ctx))
    leave = ("xreplica.", "iref")
    return start.nodeset(leave), start.lines(leave, write=False)


def kick_deck(ctx, preset, vbn, charge, period):
    """The ring at the preset, kicked at op0 KICKS times across one cycle, then vbn stepped down and up."""
    kicks, end, low, high, stop = kick_schedule(period)
    width = KICK_WIDTH * period
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in kicks:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    edge = 20e-12
    source = (f"vbias vbn 0 pwl(0 {vbn:.6f} {low:.6e} {vbn:.6f} {low + edge:.6e} {vbn - VBN_STEP:.6f} "
              f"{high:.6e} {vbn - VBN_STEP:.6f} {high + edge:.6e} {vbn + VBN_STEP:.6f})")
    step = period / STEPS_PER_PERIOD
    table = ctx.folder / "jitter_kick.txt"
    vectors = " ".join(f"v({name})" for name in ring_nodes())
    nodeset, starts = ring_start(ctx)
    body = "\n".join([
        ring.supplies(f"{preset['vctrl']:.4f}"),
        ring.codes(preset["range"], preset["band"]),
        held_loads(source),
        nodeset,
        "",
        "* Start from a running state",
        ring.start_state(False),
        "",
        "* Charge kicks into op0",
        f"ikick vss {node(0, 'op')} pwl(" + "\n+ ".join(rows) + ")",
        ".options method=trap",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        *starts,
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} {vectors}",
        ".endc"])
    deck = ctx.deck(f"Ring kicks at b3 {preset['range']} band {preset['band']}, vctrl {preset['vctrl']:.4f} V", body,
                    includes=ring.includes(ctx))
    return deck, table, {"kicks": kicks, "end": end, "low": low, "high": high, "stop": stop, "width": width}


def ring_kicks(ctx, preset, vbn, swing):
    """ISF of op0 (rad/C) from the kicks, the period, the node delays, the ring's states over one cycle and df/dvbn."""
    charge = KICK_SHARE * NODE_CAPACITANCE * swing
    guess = 1 / (3.2e9)
    deck, table, plan = kick_deck(ctx, preset, vbn, charge, guess)
    ctx.run("jitter_kick", deck)
    data = read_table(table)
    t = data["time"]
    names = ring_nodes()

    # Read every kind of edge over the kicks
    start = START_PERIODS * guess
    inside = (t >= start) & (t <= plan["end"])
    edge_lists, delays = [], []
    for k in range(PHASES):
        difference = data[f"v({node(k, 'op')})"] - data[f"v({node(k, 'on')})"]
        for edge in ("rise", "fall"):
            found = crossings(t[inside], difference[inside], 0.0, edge)
            edge_lists.append(found[1:])
    period, shifts, residual = phase_steps(edge_lists, plan["kicks"], plan["width"], KICK_GUARD * guess)
    reference = edge_lists[0][0]
    phases = kick_phases(plan["kicks"], reference, period, shifts)
    isf = -2 * np.pi * shifts / period / charge
    coefficients = fourier_fit(phases, isf)
    print(f"# ring kicks: {KICKS} kicks of {charge * 1e15:.3f} fC into op0, period {period * 1e12:.3f} ps "
          f"({1 / period / 1e9:.4f} GHz), fit residual {residual * 1e15:.1f} fs", flush=True)
    print("# kick phase (cycles)  phase step (mrad)  ISF (rad/pC)  fit (rad/pC)", flush=True)
    for p, h, s in sorted(zip(phases, isf, -2 * np.pi * shifts / period)):
        print(f"# {p:.4f}  {s * 1e3:+.4f}  {h * 1e-12:+.3f}  {fourier_value(coefficients, p)[0] * 1e-12:+.3f}",
              flush=True)

    # Delay of each node behind op0, from the rising crossings of each pair before the kicks
    base = (t >= start) & (t <= plan["kicks"][0] - plan["width"])
    first = crossings(t[base], data[f"v({node(0, 'op')})"][base] - data[f"v({node(0, 'on')})"][base], 0.0, "rise")
    for k in range(PHASES):
        edges = crossings(t[base], data[f"v({node(k, 'op')})"][base] - data[f"v({node(k, 'on')})"][base], 0.0, "rise")
        gaps = [np.mod(e - first[np.argmin(np.abs(first - e))], period) for e in edges]
        delays.append(float(np.mod(np.median(gaps), period)))

    # States of the ten nodes over the last base period, and the swing and slope there
    anchor = first[-1] - period if first[-1] - period >= start else first[-1]
    times = anchor + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    states = {name: np.interp(times, t, data[f"v({name})"]) for name in names}
    window = (t >= anchor) & (t <= anchor + period)
    kick_swing = float(np.ptp(data[f"v({node(0, 'op')})"][window]))
    difference = data[f"v({node(0, 'op')})"] - data[f"v({node(0, 'on')})"]
    slope = float(np.interp(first[-1], t, np.gradient(difference, t)))
    common = float(np.mean((data[f"v({node(0, 'op')})"][window] + data[f"v({node(0, 'on')})"][window]) / 2))

    # Frequency at vbn - step and vbn + step
    freqs = []
    for begin in (plan["low"], plan["high"]):
        read = begin + VBN_SETTLE * period
        rises = crossings(t, difference, 0.0, "rise")
        rises = rises[(rises >= read) & (rises <= read + VBN_MEASURE * period)]
        if rises.size < VBN_MEASURE - 1:
            raise MeasurementError(f"{rises.size} rising edges read after the vbn step at {begin:g} s")
        freqs.append((rises.size - 1) / (rises[-1] - rises[0]))
    kvbn = (freqs[1] - freqs[0]) / (2 * VBN_STEP)
    print(f"# ring: swing {kick_swing * 1e3:.0f} mV in the kick run against {swing * 1e3:.0f} mV at the 3.2 GHz point, "
          f"differential slope {slope / 1e9:.1f} mV/ps, node delays " +
          " ".join(f"{d / period:.3f}" for d in delays) + " of a period", flush=True)
    print(f"# ring: {freqs[0] / 1e9:.5f} GHz at vbn - {VBN_STEP * 1e3:.0f} mV, {freqs[1] / 1e9:.5f} GHz at vbn + "
          f"{VBN_STEP * 1e3:.0f} mV, df/dvbn {kvbn / 1e9:.3f} GHz/V", flush=True)
    return {"period": period, "coefficients": coefficients, "delays": delays, "times": times, "states": states,
            "kvbn": kvbn, "charge": charge, "swing": kick_swing, "slope": slope, "common": common,
            "phases": phases, "isf": isf}


def node_weights(kicked, index):
    """ISF of each of the ten nodes at one bias point, from op0's ISF and each node's delay."""
    period = kicked["period"]
    phase = index / BIAS_POINTS
    weights = {}
    for k, delay in enumerate(kicked["delays"]):
        weights[node(k, "op")] = fourier_value(kicked["coefficients"], phase - delay / period)[0]
        weights[node(k, "on")] = fourier_value(kicked["coefficients"], phase - delay / period - 0.5)[0]
    return weights


def noise_command(output, source, sweep=NOISE_SWEEP):
    low, high, points = sweep
    return f"noise {output} {source} dec {points} {low:g} {high:g}"


def states_deck(ctx, preset, vbn, period, begin, end):
    """The kick deck's start without kicks, every node saved over one period of the base.

    Both decks start from the survey's start point (see ring_start), so their runs stay alike.
    """
    raw = ctx.folder / "jitter_states.raw"
    step = period / STEPS_PER_PERIOD
    nodeset, starts = ring_start(ctx)
    body = "\n".join([
        ring.supplies(f"{preset['vctrl']:.4f}"),
        ring.codes(preset["range"], preset["band"]),
        held_loads(f"vbias vbn 0 {vbn:.6f}"),
        nodeset,
        "",
        "* Start from a running state",
        ring.start_state(False),
        ".options method=trap",
        ".save all",
        ".control",
        "set num_threads=1",
        *starts,
        f"tran {step:.4g} {end:.6e} {begin:.6e} {step:.4g}",
        "set filetype=ascii",
        f"write {raw}",
        ".endc"])
    return ctx.deck("Ring states over one period", body, includes=ring.includes(ctx)), raw


def ring_states(ctx, preset, vbn, kicked):
    """Every node voltage of the ring deck at the first bias point, and the names of its bipolar devices.

    The voltages come from a run of the kick deck's start. The device names are those of the VBIC
    instances, read from their internal collector nodes.
    """
    period = kicked["period"]
    times = kicked["times"]
    deck, raw = states_deck(ctx, preset, vbn, period, times[0] - 2 * period / STEPS_PER_PERIOD,
                            times[-1] + 2 * period / STEPS_PER_PERIOD)
    ctx.run("jitter_states", deck)
    data = read_raw(raw)
    t = data.pop("time")
    check = np.interp(times, t, data[f"v({node(0, 'op')})"]) - kicked["states"][node(0, "op")]
    if np.max(np.abs(check)) > 0.01:
        raise MeasurementError(f"the states run departs from the kick run by {np.max(np.abs(check)) * 1e3:.1f} mV at op0")
    nodes = {name[2:-1]: float(np.interp(times[0], t, values)) for name, values in data.items()
             if name.startswith("v(") and "#" not in name}
    bipolar = ringpoints.bipolar_names(data)
    if not bipolar:
        raise SimulationError("the states run names no bipolar device")
    return nodes, bipolar


def held_ring(ctx, preset, vbn, kicked, m):
    """The ring deck with every ring node held at bias point m and weighted by its ISF there."""
    names = ring_nodes()
    weights = node_weights(kicked, m)
    lines = [ring.supplies(f"{preset['vctrl']:.4f}"), ring.codes(preset["range"], preset["band"]),
             held_loads(f"vbias vbn 0 {vbn:.6f}"), "", "* Hold every ring node and weight its current by its ISF"]
    for j, name in enumerate(names):
        lines += [f"vh{j} {name} 0 dc {kicked['states'][name][m]:.6f} ac {1 if j == 0 else 0}",
                  f"vw{j} w{j} 0 dc {weights[name]:.6e}"]
    lines.append("brate rate 0 v=" + " + ".join(f"v(w{j})*i(vh{j})" for j in range(len(names))))
    return lines


def operating_point(path, names):
    """Node voltages of an ngspice operating point written as an ASCII raw file."""
    data = read_raw(path)
    missing = [name for name in names if f"v({name})" not in data]
    if missing:
        raise MeasurementError(f"{path} holds no voltage of {missing[0]}")
    return {name: float(data[f"v({name})"][0]) for name in names}


def ring_noise(ctx, preset, vbn, kicked):
    """Phase-rate density of the ring's own devices: the ISF-weighted short-circuit node currents at each bias point.

    Each bias point is a deck of its own. The first operating point starts from every node's
    voltage at that moment of the run, because the held nodes give no operating point from a cold
    start. Each deck then starts from the operating point of the bias point before it, which it
    reaches by plain Newton in a few iterations, and writes its own for the next.
    """
    names = ring_nodes()
    states, bipolar = ring_states(ctx, preset, vbn, kicked)
    guess = {name: value for name, value in states.items()
             if name not in names and name not in ("vdda", "vddl", "vss", "vcm", "vctrl", "vbn")}
    starts = ringpoints.start_lines(ctx.temp, bipolar)

    # Operating point of the first bias point from the run's node voltages
    raw = ctx.folder / "jitter_ring_start.raw"
    lines = held_ring(ctx, preset, vbn, kicked, 0) + [ringpoints.nodeset_line(guess), ".control",
                                                       "set num_threads=1"]
    lines += starts + ["op", "set filetype=ascii", f"write {raw} all", ".endc"]
    log = ctx.run("jitter_ring_start", ctx.deck("Ring operating point at bias point 0 from the run's node voltages",
                                                "\n".join(lines), includes=ring.includes(ctx)))
    stepped = ["start"] if STEPPING in log else []
    guess = operating_point(raw, guess)

    # Noise at each bias point, started from the one before
    densities, f = [], None
    for m in range(BIAS_POINTS):
        raw = ctx.folder / f"jitter_ring_noise_{m}.raw"
        table = ctx.folder / f"jitter_ring_noise_{m}.txt"
        lines = held_ring(ctx, preset, vbn, kicked, m) + [ringpoints.nodeset_line(guess), ".control",
                                                           "set num_threads=1"]
        lines += starts + ["op", "set filetype=ascii", f"write {raw} all", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=12", noise_command("v(rate)", "vh0"), "setplot noise1",
                  f"wrdata {table} onoise_spectrum", ".endc"]
        log = ctx.run(f"jitter_ring_noise_{m}", ctx.deck(f"Ring noise at bias point {m} of one cycle", "\n".join(lines),
                                                         includes=ring.includes(ctx)))
        if STEPPING in log:
            stepped.append(str(m))
        guess = operating_point(raw, guess)
        data = read_table(table)
        f = data["frequency"]
        densities.append(data["onoise_spectrum"] ** 2)
    start = "started off" if starts else "started from their own junction guess"
    print(f"# ring noise: bipolar devices {start}; operating points that needed gmin or source stepping: "
          f"{', '.join(stepped) if stepped else 'none'}", flush=True)
    return f, weighted_rate(densities), densities


# Bias, pump and filter decks

def replica_noise(ctx, nodeset):
    """Voltage density (V^2/Hz) of vbn from the replica with its filter, loaded by the pump's reference diode."""
    table = ctx.folder / "jitter_vbn_noise.txt"
    body = "\n".join([f"vdda vdda 0 dc {ctx.vdd} ac 1", "vss vss 0 0",
                      "xreplica vdda vss vbn iref replica",
                      "xpumpref iref iref vdda vdda sg13_hv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u",
                      nodeset, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      noise_command("v(vbn)", "vdda"), "setplot noise1", f"wrdata {table} onoise_spectrum", ".endc"])
    ctx.run("jitter_vbn_noise", ctx.deck("Replica noise at vbn", body))
    data = read_table(table)
    return data["frequency"], data["onoise_spectrum"] ** 2


def pump_noise(ctx, vctrl):
    """Current density into vctrl with UP and DN on at 7 units, and the voltage density of vcm."""
    current = ctx.folder / "jitter_pump_noise.txt"
    centre = ctx.folder / "jitter_vcm_noise.txt"
    lines = [f"vdda vdda 0 dc {ctx.vdd} ac 1", f"vddl vddl 0 {ctx.vddl}", "vss vss 0 0",
             "* Reference current as in the pump's own bench; the replica's sink gives no operating point here",
             "iref iref 0 20u", "* UP and DN both on, as in the reset overlap"]
    for name, value in {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "u0": 0, "u1": 1, "u2": 1, "hold": 0}.items():
        lines += [f"v{name} {name}s 0 {(1 - value) * ctx.vddl}", f"xi{name} {name} {name}s vddl vss sg13g2_inv_1"]
    lines += ["xcp vdda vddl vss up upb dn dnb iref u0 u1 u2 hold vctrl vcm cp",
              f"vsense vctrl 0 dc {vctrl:.4f} ac 1", "hsense sense 0 vsense 1",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              noise_command("v(sense)", "vsense"), "setplot noise1", f"wrdata {current} onoise_spectrum",
              noise_command("v(vcm)", "vdda"), "setplot noise3", f"wrdata {centre} onoise_spectrum", ".endc"]
    ctx.run("jitter_pump_noise", ctx.deck(f"Pump noise at {vctrl:.3f} V, UP and DN on", "\n".join(lines)))
    pump, vcm = read_table(current), read_table(centre)
    return pump["frequency"], pump["onoise_spectrum"] ** 2, vcm["onoise_spectrum"] ** 2


def filter_noise(ctx):
    """Open-circuit voltage density of the loop filter at vctrl."""
    table = ctx.folder / "jitter_filter_noise.txt"
    body = "\n".join(["vss vss 0 0", f"vbias bias 0 dc {ctx.vdd / 2:.4f} ac 1",
                      "* Bias vctrl through a noiseless 1 Tohm, far above the filter's impedance in the band",
                      "rbias bias vctrl 1e12 noisy=0", "xlf vctrl vss lf", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", noise_command("v(vctrl)", "vbias"), "setplot noise1",
                      f"wrdata {table} onoise_spectrum", ".endc"])
    ctx.run("jitter_filter_noise", ctx.deck("Loop filter noise at vctrl", body))
    data = read_table(table)
    return data["frequency"], data["onoise_spectrum"] ** 2


# Edge path stages

def stage_decks(ctx, vbn, ring_common, chain_common):
    """Static stages of the edge path, each held at its switching point: (name, lines, output, input, level)."""
    vddl = ctx.vddl
    return [
        ("tapbuf", ["* Tap buffer at the ring's crossing, loaded by a copy of the divider's input",
                    f"vcta ta_n 0 {ring_common:.4f}", "vdta ta_p ta_n dc 0 ac 1",
                    "xtap vdda vss ta_p ta_n ta_op ta_on vbn tapbuf",
                    "xtadiv vdda vss ta_op ta_on vbn divload"],
         "v(ta_op,ta_on)", "vdta", None),
        ("cml2cmos", ["* Converter at its switching point, loaded by the counter's clock input",
                      f"vccv cv_n 0 {chain_common:.4f}", "vdcv cv_p cv_n dc 0 ac 1",
                      "xconv vdda vddl vss cv_p cv_n cv_out vbn cml2cmos",
                      "xcvp cv_b cv_out vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 "
                      "ps=2.68e-06",
                      "xcvn cv_b cv_out vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 "
                      "ps=1.68e-06"],
         "v(cv_out)", "vdcv", (-0.1, 0.1, "cv_out")),
        ("pfd fb", ["* Detector's feedback input at its trip point, reference low",
                    "vpfr pf_ref 0 0", f"vpff pf_fb 0 dc {vddl / 2:.4f} ac 1",
                    "xpfd vddl vss pf_ref pf_fb pf_up pf_upb pf_dn pf_dnb pfd"],
         "v(xpfd.fbb)", "vpff", (0.0, vddl, "xpfd.fbb")),
        ("pfd ref", ["* Detector's reference input at its trip point, feedback low",
                     f"vprr pr_ref 0 dc {vddl / 2:.4f} ac 1", "vprf pr_fb 0 0",
                     "xprd vddl vss pr_ref pr_fb pr_up pr_upb pr_dn pr_dnb pfd"],
         "v(xprd.refb)", "vprr", (0.0, vddl, "xprd.refb")),
    ]


def stage_noise(ctx, vbn, ring_common, chain_common):
    """Input-referred RMS noise voltage (V) of each static stage at its switching point, one deck a stage.

    Each stage has a deck of its own, because at the slow corner the operating point of all four in one
    deck did not converge while the sources of the later stages sat away from their switching points.
    """
    found = {}
    for name, deck, output, source, trip in stage_decks(ctx, vbn, ring_common, chain_common):
        lines = [f"vdda vdda 0 {ctx.vdd}", f"vddl vddl 0 {ctx.vddl}", "vss vss 0 0", f"vbias vbn 0 {vbn:.6f}"]
        lines += deck
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        if trip is not None:
            low, high, net = trip
            control += [f"dc {source} {low:g} {high:g} {(high - low) / 400:g}",
                        f"meas dc trip when v({net})={ctx.vddl / 2:g} cross=1",
                        f"alter {source} dc = $&trip"]
        label = name.replace(" ", "_")
        table = ctx.folder / f"jitter_stage_{label}.txt"
        control += [noise_command(output, source, STAGE_SWEEP), "setplot noise1",
                    f"wrdata {table} onoise_spectrum inoise_spectrum", ".endc"]
        log = ctx.run(f"jitter_stage_{label}", ctx.deck(f"Edge path stage {name} at its switching point",
                                                        "\n".join(lines + control)))
        if trip is not None and not re.search(r"(?m)^trip\s*=", log):
            raise SimulationError(f"the edge path stage {name} gave no switching point")
        data = read_table(table)
        gain = data["onoise_spectrum"][0] / data["inoise_spectrum"][0]
        total = np.sqrt(np.trapezoid(data["onoise_spectrum"] ** 2, data["frequency"]))
        found[name] = float(total / gain)
    return found


def edge_slope(table, vector, level, settle):
    """Mean slope (V/s) of a waveform at its rising crossings of level after settle."""
    data = read_table(table)
    t, v = data["time"], data[vector]
    edges = crossings(t, v, level, "rise")
    edges = edges[edges > settle]
    if edges.size < 1:
        raise MeasurementError(f"no rising edge of {vector} in {table} after {settle:g} s")
    slope = np.gradient(v, t)
    return float(np.mean(np.interp(edges, t, slope)))


def edge_jitter(ctx, vbn, kicked):
    """Timing jitter (s) a reference cycle of each static stage of the edge path: its noise over its input's slope.

    The slopes of the divider chain and counter outputs come from the decks that the model bench ran
    for the divider chain's delay at this corner.
    """
    chain = ctx.folder / "model_chain.txt"
    counter = ctx.folder / "model_counter.txt"
    # Take the second divider's common mode as half its 300 mV swing below vdda
    chain_common = ctx.vdd - 0.15
    noise = stage_noise(ctx, vbn, kicked["common"], chain_common)
    slopes = {"tapbuf": abs(kicked["slope"]),
              "cml2cmos": abs(edge_slope(chain, "v(q2p)-v(q2n)", 0.0, 4e-9)),
              "pfd fb": edge_slope(counter, "v(fb)", ctx.vddl / 2, 0.0),
              "pfd ref": 0.8 * ctx.vddl / REFERENCE_RISE}
    sigmas = {name: noise[name] / slopes[name] for name in noise}
    for name in noise:
        print(f"# edge path {name}: {noise[name] * 1e3:.3f} mV input-referred at its switching point, input slope "
              f"{slopes[name] / 1e9:.2f} mV/ps, {sigmas[name] * 1e15:.1f} fs an edge", flush=True)
    return sigmas


# Budget

def budget(ctx, case, preset, swing, params):
    """Random jitter at the preset, 10 kHz to 40 MHz, and each source's share; an estimate from .noise and the ISF."""
    f_out = case.n * case.f_ref
    print(f"# jitter budget at {f_out / 1e9:.2f} GHz: b3 {preset['range']} band {preset['band']}, vctrl "
          f"{preset['vctrl']:.4f} V, swing {swing * 1e3:.0f} mV, Kvco {case.kvco / 1e9:.3f} GHz/V", flush=True)
    start = ctx.cpu_seconds
    nodeset = ring.seed(ctx)
    vbn = vbn_value(nodeset)

    # Oscillator: ISF from kicks, then the weighted node currents at the bias points
    kicked = ring_kicks(ctx, preset, vbn, swing)
    f, rate, _ = ring_noise(ctx, preset, vbn, kicked)
    grid = log_grid(f[0], f[-1], GRID_POINTS)
    density = {"ring devices": shaped(case, "oscillator", grid, free_running(resample(f, rate, grid), grid))}

    # Bias: the replica's vbn noise through df/dvbn
    fv, vbn_density = replica_noise(ctx, nodeset)
    rate_vbn = (2 * np.pi * kicked["kvbn"]) ** 2 * resample(fv, vbn_density, grid)
    density["vbn bias"] = shaped(case, "oscillator", grid, free_running(rate_vbn, grid))

    # Pump in the reset overlap, vcm at the ring's steering pair, filter
    overlap = params["pump"]["charge"]["overlap"]
    fp, pump, vcm = pump_noise(ctx, preset["vctrl"])
    density["pump"] = shaped(case, "current", grid, resample(fp, pump, grid) * overlap * case.f_ref)
    density["vcm"] = shaped(case, "voltage", grid, resample(fp, vcm, grid))
    ff, lf = filter_noise(ctx)
    density["filter"] = shaped(case, "voltage", grid, resample(ff, lf, grid))

    # Edge path: detector inputs and the divider chain's static stages, white at the reference rate
    sigmas = edge_jitter(ctx, vbn, kicked)
    pfd = np.sqrt(sigmas["pfd fb"] ** 2 + sigmas["pfd ref"] ** 2)
    dividers = np.sqrt(sigmas["tapbuf"] ** 2 + sigmas["cml2cmos"] ** 2)
    density["pfd"] = shaped(case, "input", grid, np.full(grid.size, sampled_edges(pfd, case.f_ref)))
    density["dividers"] = shaped(case, "input", grid, np.full(grid.size, sampled_edges(dividers, case.f_ref)))
    per_ps = integrated_jitter(grid, shaped(case, "input", grid, np.full(grid.size, sampled_edges(1e-12,
                                                                                                   case.f_ref))),
                               f_out)

    # Integrate each source and the sum
    parts = {name: integrated_jitter(grid, density[name], f_out) for name in SOURCES}
    total = integrated_jitter(grid, sum(density[name] for name in SOURCES), f_out)
    cpu = ctx.cpu_seconds - start
    print(f"# jitter: 1 ps of white edge jitter a reference cycle gives {per_ps * 1e12:.3f} ps at the output", flush=True)
    for name in SOURCES:
        print(f"# jitter source {name}: {parts[name] * 1e12:.3f} ps", flush=True)
    print(f"# jitter budget took {cpu:.1f} s of CPU", flush=True)
    spectrum = np.column_stack([grid] + [density[name] for name in SOURCES])
    np.savetxt(ctx.folder / "jitter_spectrum.txt", spectrum,
               header="frequency " + " ".join(name.replace(" ", "_") for name in SOURCES))
    return {"rj_ps": total * 1e12, "parts_ps": {name: value * 1e12 for name, value in parts.items()},
            "cpu_s": cpu, "kvbn": kicked["kvbn"], "isf": kicked, "per_ps": per_ps * 1e12}
