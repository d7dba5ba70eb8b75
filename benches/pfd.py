"""Phase detector and charge pump bench"""
import argparse
import re
import sys

import numpy as np

from spicerun import Context, SimulationError, figure, read_table
from pllmeasure import MeasurementError, crossings

PERIOD = 10e-9
START = 2e-9
STEP = 50e-12
RELTOL = 1e-5
SKEWS = (-20e-12, 0.0, 20e-12)
LEVEL_STEP = 0.3
WINDOW_HALF = 0.4
UNITS = {"u0": 0, "u1": 1, "u2": 1}
COUNTER_EDGE = 30e-12
REF_RISES = (50e-12, 100e-12, 200e-12)
REF_OHMS = (50, 500)
REACH = 20e-12
WARMUP = 5
RESUMED_WARMUP = 1
CARRIED = re.compile(r"(xcp|xpfd)\.[^#]+$")
INPUT_LOAD = 5e-15


def window_centre(ctx):
    """The pump's vcm, half of vdda."""
    return ctx.vdd / 2


def codes(ctx, prefix, values):
    """Static code inputs, each from a bench source through a kit inverter."""
    lines = []
    for name, value in values.items():
        lines += [f"v{prefix}{name} {prefix}{name}s 0 {(1 - value) * ctx.vddl}",
                  f"xi{prefix}{name} {prefix}{name} {prefix}{name}s vddl 0 sg13g2_inv_1"]
    return lines


def supplies(ctx):
    return [f"vdda vdda 0 {ctx.vdd}", f"vddl vddl 0 {ctx.vddl}"]


def dc_deck(ctx, sweep):
    """Pumps with static codes: UP alone and DN alone over the window, or one and eight units and hold at vcm."""
    vcm = window_centre(ctx)
    if sweep:
        cases = {"up": (1, 0, UNITS, 0), "dn": (0, 1, UNITS, 0)}
    else:
        cases = {"one": (1, 0, {"u0": 0, "u1": 0, "u2": 0}, 0), "eight": (1, 0, {"u0": 1, "u1": 1, "u2": 1}, 0),
                 "hold": (1, 0, UNITS, 1)}
    lines = supplies(ctx)
    for side, (up, dn, units, hold) in cases.items():
        values = dict(units, up=up, upb=1 - up, dn=dn, dnb=1 - dn, hold=hold)
        lines += [f"* Pump case {side}"] + codes(ctx, side, values)
        lines += [f"iref{side} iref{side} 0 20u",
                  f"xcp{side} vdda vddl 0 {side}up {side}upb {side}dn {side}dnb iref{side} "
                  f"{side}u0 {side}u1 {side}u2 {side}hold ctrl{side} vcm{side} cp"]
        if side == "hold":
            lines += ["* Pull vctrl away from vcm through 1 MOhm", "rhold ctrlhold pull 1meg",
                      f"vpull pull 0 {vcm - LEVEL_STEP:.4f}"]
        else:
            lines += [f"vm{side} vctrl ctrl{side} 0"]
    # Sweep down from the top of the window, because the operating point at the bottom does not converge
    if sweep:
        analysis = [f"dc vctrl {vcm + WINDOW_HALF + 1e-6:.6f} {vcm - WINDOW_HALF:.4f} -0.05",
                    "wrdata pump_dc.txt i(vmup) i(vmdn)"]
    else:
        analysis = [f"dc vctrl {vcm:.4f} {vcm + 0.01:.4f} 0.01",
                    "wrdata pump_op.txt i(vmone) i(vmeight) v(ctrlhold) v(vcmhold)"]
    lines += [f"vctrl vctrl 0 {vcm:.4f}", ".control", "set wr_singlescale", "set wr_vecnames"] + analysis + [".endc"]
    return "\n".join(lines)


def ramps(centres, durations, high, inverted=False):
    """PWL of a clock whose rising edges are centred on centres, high for half a period, each edge a linear ramp."""
    points = [(0.0, 0.0)]
    for centre, ramp in zip(centres, durations):
        for middle, start, end in ((centre, 0.0, high), (centre + PERIOD / 2, high, 0.0)):
            points += [(middle - ramp / 2, start), (middle + ramp / 2, end)]
    if inverted:
        points = [(t, high - v) for t, v in points]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def counter_drive(ctx, name, centres):
    """An input driven as the counter drives fb: its output stage, its wire and the logic's inverter."""
    inverse = ramps(centres, [COUNTER_EDGE / 0.8] * len(centres), ctx.vddl, inverted=True)
    return [f"vd{name} d{name} 0 {inverse}",
            f"xo{name} {name} d{name} vddl 0 counter_stage",
            f"cw{name} {name} 0 10f $ wire estimate of the top level",
            f"xl{name} l{name} {name} vddl 0 sg13g2_inv_1"]


def tran_deck(ctx, level, name, ref_times, fb_times, source=None, start=None, carried=(), quiet=None):
    """PFD into the pump at seven units, vctrl held at level, one edge a cycle on each input.

    The first edges of each input only bring the detector and pump into their running state. From the operating
    point that takes five cycles, because the pump's bias nodes settle slowly; start, the nets of the pump and
    detector at a quiet moment of a settled run, lets a run begin in that state. The carried nets are read at the
    time quiet. ref is driven like fb, or with source = (rise times 10-90 % of each edge, ohms) from ramps through
    a resistor.
    """
    lines = supplies(ctx)
    lines += ["* Output stage of the counter, sizes as in the counter",
              ".subckt counter_stage out in vddl vss",
              "xp out in vddl vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06",
              "xn out in vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06",
              "cout out vss 10f $ wire estimate, as in the counter",
              ".ends counter_stage"]
    lines += counter_drive(ctx, "fb", fb_times)
    if source is None:
        lines += counter_drive(ctx, "ref", ref_times)
    else:
        rises, ohms = source
        lines += [f"vref refs 0 {ramps(ref_times, [rise / 0.8 for rise in rises], ctx.vddl)}",
                  f"rref refs ref {ohms}"]
    lines += ["xpfd vddl 0 ref fb up upb dn dnb pfd"]
    lines += codes(ctx, "", dict(UNITS, hold=0))
    lines += ["iref iref 0 20u",
              "xcp vdda vddl 0 up upb dn dnb iref u0 u1 u2 hold pump vcm cp",
              "xlf pump 0 lf",
              "* Hold vctrl and measure the pump charge",
              f"vmeas pump 0 {level:.4f}",
              "* Tighten reltol, because the offset is a difference of 0.1 % between two 70 fC charges, and start",
              "* the operating point from gmin stepping, because the direct solve of the pump fails at some corners",
              f".options method=trap reltol={RELTOL} noopiter"]
    if start:
        lines += ["* Start the pump and detector in the state of a settled run"]
        values = [f"v({node})={volts:.7g}" for node, volts in start.items()]
        lines += [("+ " if k else ".ic ") + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]
    lines += [".control",
              f"tran {STEP} {ref_times[-1] + PERIOD / 2:.6e} 0 {STEP}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) i(vmeas) i(vdda)"]
    lines += [f"meas tran carried{k} find v({node}) at={quiet:.6e}" for k, node in enumerate(carried)]
    lines += [".endc"]
    return "\n".join(lines)


def carried_nodes(ctx, body):
    """The nets of the pump and detector, as ngspice names them in the deck's operating point."""
    control = body.index(".control")
    deck = body[:control] + "\n".join([".control", "op", "set wr_singlescale", "set wr_vecnames",
                                        "wrdata pump_nodes.txt all", ".endc"])
    ctx.run("pump_nodes", ctx.deck("Pump and detector nets", deck))
    names = (ctx.folder / "pump_nodes.txt").read_text().split("\n")[0].split()
    nodes = [name for name in names if CARRIED.match(name)]
    if not nodes:
        raise SimulationError("no pump or detector nets in the operating point")
    return nodes


def edge_near(edges, when, name):
    """The one edge within a quarter period of when."""
    near = edges[np.abs(edges - when) < PERIOD / 4]
    if len(near) != 1:
        raise SimulationError(f"{len(near)} {name} edges near {when * 1e9:.2f} ns")
    return float(near[0])


def cycle_charges(time, current, centres):
    """Charge into the holding source over one period around each centre."""
    charges = []
    for centre in centres:
        keep = (time >= centre - PERIOD / 2) & (time <= centre + PERIOD / 2)
        if np.count_nonzero(keep) < 10:
            raise MeasurementError(f"too few points in the cycle at {centre * 1e9:.2f} ns")
        charges.append(float(np.trapezoid(current[keep], time[keep])))
    return np.array(charges)


def zero_charge(skews, charges):
    """Skew of zero charge, interpolated on the segment that brackets it (or the nearest one), and its slope."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews)[order], np.asarray(charges)[order]
    if len(skews) < 2:
        raise MeasurementError("two skews are needed")
    index = 0
    for index in range(len(skews) - 1):
        if charges[index] <= 0 <= charges[index + 1]:
            break
    if not charges[index] <= 0 <= charges[index + 1]:
        index = 0 if abs(charges[0]) < abs(charges[-1]) else len(skews) - 2
    slope = (charges[index + 1] - charges[index]) / (skews[index + 1] - skews[index])
    if not np.isfinite(slope) or slope <= 0:
        raise MeasurementError("the charge does not rise with the fb delay")
    return float(skews[index] - charges[index] / slope), float(slope)


def corrected(cycle, gain):
    """Skew of zero charge from one cycle, stepped along the gain measured at vcm."""
    step = cycle["charge"] / gain
    if abs(step) > REACH:
        raise MeasurementError(f"the cycle at fb {cycle['skew'] * 1e12:+.1f} ps lies {step * 1e12:+.1f} ps from "
                               f"zero charge, too far to step along the gain")
    return cycle["skew"] - step


def run_cycles(ctx, name, title, level, ref_times, fb_times, source=None, start=None, warmup=WARMUP,
               carried=(), quiet=None):
    """One transient; per measured cycle the pin skew, the charge, and the ref and fb path delays.

    With carried, also the state of those nets at the time quiet.
    """
    deck = ctx.deck(title, tran_deck(ctx, level, name, ref_times, fb_times, source, start, carried, quiet))
    try:
        log = ctx.run(name, deck)
    except SimulationError as failure:
        # Solve again with KLU when the operating point alone failed
        # Sparse's gmin and source stepping found no operating point of the model's pump deck at 1.2912 V (tt),
        # while 1.2900 V and KLU at 1.2912 V solved at once.
        if "op failed" not in str(failure):
            raise
        print(f"{name}: operating point failed with the default solver, solving again with KLU", file=sys.stderr,
              flush=True)
        retry = deck.replace("noopiter\n", "noopiter klu\n", 1)
        if retry == deck:
            raise
        log = ctx.run(name, retry)
    found = dict((int(k), float(v)) for k, v in re.findall(r"(?m)^carried(\d+)\s*=\s*(\S+)", log))
    if len(found) != len(carried):
        raise SimulationError(f"{name}: {len(found)} of {len(carried)} carried nets read")
    state = {node: found[k] for k, node in enumerate(carried)}
    wave = read_table(ctx.folder / f"{name}.txt")
    time = wave["time"]
    half = ctx.vddl / 2
    edges = {signal: crossings(time, wave[f"v({signal})"], half, "rise") for signal in ("ref", "fb", "up", "dn")}
    cycles = []
    for ref_time, fb_time in zip(ref_times[warmup:], fb_times[warmup:]):
        ref_edge = edge_near(edges["ref"], ref_time, "ref")
        fb_edge = edge_near(edges["fb"], fb_time, "fb")
        up_edge = edge_near(edges["up"], max(ref_edge, fb_edge), "up")
        dn_edge = edge_near(edges["dn"], max(ref_edge, fb_edge), "dn")
        cycles.append({"skew": fb_edge - ref_edge, "ref_delay": up_edge - ref_edge, "fb_delay": dn_edge - fb_edge,
                       "fb_late": fb_edge - fb_time})
    centres = np.array(ref_times[warmup:])
    charges = cycle_charges(time, wave["i(vmeas)"], centres)
    for cycle, charge in zip(cycles, charges):
        cycle["charge"] = charge
    return cycles, wave, state


def overlap_of(time, wave, level, centre):
    """Time in which up and dn are both above level, around one edge."""
    keep = (time > centre - PERIOD / 4) & (time < centre + PERIOD / 4)
    both = (wave["v(up)"][keep] > level) & (wave["v(dn)"][keep] > level)
    if not np.any(both):
        raise SimulationError(f"up and dn never overlap near {centre * 1e9:.2f} ns")
    return float(np.trapezoid(both.astype(float), time[keep]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", action="store_true", help="also check one and eight units and hold")
    args = parser.parse_args()
    ctx = Context()
    vcm = window_centre(ctx)
    levels = (vcm - LEVEL_STEP, vcm, vcm + LEVEL_STEP)
    print(f"window centre vcm = vdda / 2 = {vcm:.4f} V, control levels "
          f"{', '.join(f'{v:.3f}' for v in levels)} V", flush=True)

    # Match UP and DN over the window
    ctx.run("pump_dc", ctx.deck("Pump currents over the window", dc_deck(ctx, True)))
    table = read_table(ctx.folder / "pump_dc.txt", ordered=False)
    order = np.argsort(table["v-sweep"])
    level = table["v-sweep"][order]
    source = -table["i(vmup)"][order]
    sink = table["i(vmdn)"][order]
    if np.any(source <= 0) or np.any(sink <= 0):
        raise SimulationError("pump current has the wrong sign")
    if level[0] > vcm - WINDOW_HALF + 1e-3 or level[-1] < vcm + WINDOW_HALF - 1e-3:
        raise SimulationError(f"the sweep covers {level[0]:.3f} to {level[-1]:.3f} V, not the window")
    mismatch = 100 * (source - sink) / (0.5 * (source + sink))
    for volts, up, dn, error in zip(level, source, sink, mismatch):
        print(f"vctrl {volts:.3f} V: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA, mismatch {error:+.2f} %")
    figure("up_dn_mismatch_pct", float(np.max(np.abs(mismatch))))
    figure("icp_ua", float(np.interp(vcm, level, 0.5 * (source + sink)) * 1e6))

    # Scale the units and check that hold ties vctrl to vcm with UP asserted
    if args.units:
        ctx.run("pump_op", ctx.deck("Pump units and hold", dc_deck(ctx, False)))
        table = read_table(ctx.folder / "pump_op.txt")
        figure("icp_one_unit_ua", float(-table["i(vmone)"][0]) * 1e6)
        figure("icp_eight_units_ua", float(-table["i(vmeight)"][0]) * 1e6)
        figure("hold_offset_mv", float(abs(table["v(ctrlhold)"][0] - table["v(vcmhold)"][0])) * 1e3)
        figure("vcm_v", float(table["v(vcmhold)"][0]))

    # Step the fb delay cycle by cycle at vcm, both inputs driven alike
    # Keep the state of the pump and detector where the first measured cycle starts, for the edge runs below.
    skews = [0.0] * WARMUP + list(SKEWS)
    ref_times = [START + k * PERIOD for k in range(len(skews))]
    fb_times = [t + s for t, s in zip(ref_times, skews)]
    title = f"Phase detector and pump at {vcm:.3f} V"
    nodes = carried_nodes(ctx, tran_deck(ctx, vcm, "pump_vcm", ref_times, fb_times))
    cycles, wave, settled = run_cycles(ctx, "pump_vcm", title, vcm, ref_times, fb_times, carried=nodes,
                                       quiet=ref_times[WARMUP] - START)
    for cycle in cycles:
        print(f"vctrl {vcm:.3f} V, fb {cycle['skew'] * 1e12:+.1f} ps after ref: "
              f"{cycle['charge'] * 1e15:+.3f} fC", flush=True)
    offset, gain = zero_charge([c["skew"] for c in cycles], [c["charge"] for c in cycles])
    print(f"vctrl {vcm:.3f} V: gain {gain * 1e6:.1f} uA equivalent, zero charge at fb delay "
          f"{offset * 1e12:+.2f} ps", flush=True)
    figure("pump_gain_ua", gain * 1e6)
    offsets = {vcm: offset}

    # Read the overlap, the pump's supply and the path skew in the cycle with both edges together
    coincident = cycles[SKEWS.index(0.0)]
    middle = ref_times[WARMUP + SKEWS.index(0.0)]
    time = wave["time"]
    keep = (time >= middle - PERIOD / 2) & (time <= middle + PERIOD / 2)
    supply = -np.trapezoid(wave["i(vdda)"][keep], time[keep]) / PERIOD
    figure("cp_vdda_ua", supply * 1e6)
    figure("cp_power_mw", supply * ctx.vdd * 1e3)
    figure("reset_overlap_ns", overlap_of(time, wave, ctx.vddl / 2, middle) * 1e9)
    skew = coincident["ref_delay"] - coincident["fb_delay"]
    print(f"ref pin to up {coincident['ref_delay'] * 1e12:.1f} ps, fb pin to dn "
          f"{coincident['fb_delay'] * 1e12:.1f} ps, ref path later by {skew * 1e12:+.2f} ps")
    figure("path_skew_ps", abs(skew) * 1e12)
    drive_delay = float(np.mean([c["fb_late"] for c in cycles]))

    # Take one cycle at each of the other levels, with fb at the offset of vcm
    for volts in (vcm - LEVEL_STEP, vcm + LEVEL_STEP):
        ref_times = [START + k * PERIOD for k in range(WARMUP + 1)]
        fb_times = [t + offsets[vcm] for t in ref_times]
        cycles, _, _ = run_cycles(ctx, f"pump_{int(round(volts * 1000))}",
                                  f"Phase detector and pump at {volts:.3f} V", volts, ref_times, fb_times)
        offsets[volts] = corrected(cycles[0], gain)
        print(f"vctrl {volts:.3f} V, fb {cycles[0]['skew'] * 1e12:+.1f} ps after ref: "
              f"{cycles[0]['charge'] * 1e15:+.3f} fC, zero charge at fb delay {offsets[volts] * 1e12:+.2f} ps",
              flush=True)
    figure("static_offset_ps", max(abs(value) for value in offsets.values()) * 1e12)

    # Sweep the reference edge at vcm, one cycle a setting with fb near its expected zero charge
    # Aim fb later by the delay that the source resistance and the detector's input load give the ref pin. Each run
    # starts where the first run's measured cycles started, so one warm-up cycle brings in the new drive.
    edges = []
    for ohms in REF_OHMS:
        aim = offsets[vcm] - drive_delay + ohms * INPUT_LOAD
        ref_times = [START + k * PERIOD for k in range(RESUMED_WARMUP + len(REF_RISES))]
        fb_times = [t + aim for t in ref_times]
        rises = [REF_RISES[0]] * RESUMED_WARMUP + list(REF_RISES)
        cycles, _, _ = run_cycles(ctx, f"edge_{ohms}", f"Phase detector and pump, reference from {ohms} Ohm", vcm,
                                  ref_times, fb_times, (rises, ohms), settled, RESUMED_WARMUP)
        for rise, cycle in zip(REF_RISES, cycles):
            edges.append(corrected(cycle, gain))
            print(f"ref rise {rise * 1e12:.0f} ps from {ohms} Ohm: ref pin to up {cycle['ref_delay'] * 1e12:.1f} ps, "
                  f"fb at {cycle['skew'] * 1e12:+.1f} ps: {cycle['charge'] * 1e15:+.3f} fC, "
                  f"zero charge at fb delay {edges[-1] * 1e12:+.2f} ps", flush=True)
    figure("offset_spread_ps", (max(edges) - min(edges)) * 1e12)
    figure("edge_offset_max_ps", max(abs(value) for value in edges) * 1e12)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
