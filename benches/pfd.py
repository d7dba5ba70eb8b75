"""Phase detector and charge pump bench: reset overlap, static offset, pump matching"""
import argparse
import sys

import numpy as np

from spicerun import Context, SimulationError, figure, read_table

PERIOD = 10e-9
EDGE = 100e-12
START = 2e-9
CYCLES = 3
STEP = 20e-12
SKEWS = (-20e-12, 20e-12)
LEVELS = (0.95, 1.25, 1.55)
WINDOW = (0.85, 1.65)
UNITS = {"u0": 0, "u1": 1, "u2": 1}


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
            lines += ["* Pull vctrl away from vcm through 1 MOhm", "rhold ctrlhold pull 1meg", "vpull pull 0 0.95"]
        else:
            lines += [f"vm{side} vctrl ctrl{side} 0"]
    if sweep:
        analysis = [f"dc vctrl {WINDOW[0]} {WINDOW[1]} 0.05", "wrdata pump_dc.txt i(vmup) i(vmdn)"]
    else:
        analysis = ["dc vctrl 1.25 1.26 0.01", "wrdata pump_op.txt i(vmone) i(vmeight) v(ctrlhold) v(vcmhold)"]
    lines += ["vctrl vctrl 0 1.25", ".control", "set wr_singlescale", "set wr_vecnames"] + analysis + [".endc"]
    return "\n".join(lines)


def tran_deck(ctx, level, skew, name):
    """PFD into the pump at seven units, vctrl held at level, fb late by skew."""
    lines = supplies(ctx)
    lines += ["* Drive ref and fb through a source impedance",
              f"vref refs 0 pulse(0 {ctx.vddl} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
              f"vfb fbs 0 pulse(0 {ctx.vddl} {START + skew} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
              "rref refs ref 200", "rfb fbs fb 200",
              "xpfd vddl 0 ref fb up upb dn dnb pfd"]
    lines += codes(ctx, "", dict(UNITS, hold=0))
    lines += ["iref iref 0 20u",
              "xcp vdda vddl 0 up upb dn dnb iref u0 u1 u2 hold pump vcm cp",
              "xlf pump 0 lf",
              "* Hold vctrl and measure the pump charge",
              f"vmeas pump 0 {level}",
              ".options method=trap",
              ".control",
              f"tran {STEP} {START + CYCLES * PERIOD} 0 {STEP}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(up) v(dn) i(vmeas) i(vdda)",
              ".endc"]
    return "\n".join(lines)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def pulses(time, wave, level):
    """(start, end) of each high pulse after the first cycle."""
    starts = crossings(time, wave, level, True)
    ends = crossings(time, wave, level, False)
    found = []
    for start in starts[starts > START + PERIOD / 2]:
        later = ends[ends > start]
        if len(later):
            found.append((start, later[0]))
    return found


def zero_charge(skews, charges):
    """Skew of zero charge, interpolated on the segment that brackets it (or the nearest one), and its slope."""
    index = 0
    for index in range(len(skews) - 1):
        if charges[index] <= 0 <= charges[index + 1]:
            break
    if not charges[index] <= 0 <= charges[index + 1]:
        index = 0 if abs(charges[0]) < abs(charges[-1]) else len(skews) - 2
    slope = (charges[index + 1] - charges[index]) / (skews[index + 1] - skews[index])
    return skews[index] - charges[index] / slope, slope


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", action="store_true", help="also check one and eight units and hold")
    args = parser.parse_args()
    ctx = Context()

    # Match UP and DN over the window
    ctx.run("pump_dc", ctx.deck("Pump currents over the window", dc_deck(ctx, True)))
    table = read_table(ctx.folder / "pump_dc.txt")
    level = table["v-sweep"]
    source = -table["i(vmup)"]
    sink = table["i(vmdn)"]
    if np.any(source <= 0) or np.any(sink <= 0):
        raise SimulationError("pump current has the wrong sign")
    mismatch = 100 * (source - sink) / (0.5 * (source + sink))
    for volts, up, dn, error in zip(level, source, sink, mismatch):
        print(f"vctrl {volts:.2f} V: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA, mismatch {error:+.2f} %")
    figure("up_dn_mismatch_pct", float(np.max(np.abs(mismatch))))
    figure("icp_ua", float(np.interp(1.25, level, 0.5 * (source + sink)) * 1e6))

    # Scale the units and check that hold ties vctrl to vcm with UP asserted
    if args.units:
        ctx.run("pump_op", ctx.deck("Pump units and hold", dc_deck(ctx, False)))
        table = read_table(ctx.folder / "pump_op.txt")
        figure("icp_one_unit_ua", float(-table["i(vmone)"][0]) * 1e6)
        figure("icp_eight_units_ua", float(-table["i(vmeight)"][0]) * 1e6)
        figure("hold_offset_mv", float(abs(table["v(ctrlhold)"][0] - table["v(vcmhold)"][0])) * 1e3)
        figure("vcm_v", float(table["v(vcmhold)"][0]))

    # Find the charge per cycle against the skew
    overlap = None
    offsets = []
    gains = []
    for volts in LEVELS:
        charges = []
        # Add the coincident run at the centre, where the overlap is measured
        skews = SKEWS if abs(volts - 1.25) > 1e-6 else (SKEWS[0], 0.0, SKEWS[1])
        for skew in skews:
            name = f"pump_{int(volts * 100)}_{int(round(skew * 1e12)) + 100}"
            ctx.run(name, ctx.deck(f"Phase detector and pump at {volts} V, skew {skew * 1e12:.0f} ps",
                                   tran_deck(ctx, volts, skew, name)))
            wave = read_table(ctx.folder / f"{name}.txt")
            time, current = wave["time"], wave["i(vmeas)"]
            begin, end = START + PERIOD * 0.5, START + PERIOD * (CYCLES - 0.5)
            keep = (time >= begin) & (time <= end)
            # Integrate the charge into vctrl, which enters the holding source at its positive node
            charge = np.trapezoid(current[keep], time[keep]) / (CYCLES - 1)
            charges.append(charge)
            if skew == 0.0 and abs(volts - 1.25) < 1e-6:
                supply = -np.trapezoid(wave["i(vdda)"][keep], time[keep]) / (end - begin)
                figure("cp_vdda_ua", supply * 1e6)
                figure("cp_power_mw", supply * ctx.vdd * 1e3)
                ups = pulses(time, wave["v(up)"], ctx.vddl / 2)
                dns = pulses(time, wave["v(dn)"], ctx.vddl / 2)
                if len(ups) < 2 or len(dns) < 2:
                    raise SimulationError(f"{name}: {len(ups)} up and {len(dns)} dn pulses")
                widths = [min(u[1], d[1]) - max(u[0], d[0]) for u, d in zip(ups, dns)]
                overlap = float(np.mean(widths))
                print(f"up widths {[round(float(u[1] - u[0]) * 1e12, 1) for u in ups]} ps, "
                      f"dn widths {[round(float(d[1] - d[0]) * 1e12, 1) for d in dns]} ps")
            print(f"vctrl {volts:.2f} V, skew {skew * 1e12:+.0f} ps: {charge * 1e15:+.3f} fC a cycle", flush=True)
        offset, slope = zero_charge(skews, charges)
        if slope <= 0:
            raise SimulationError(f"charge does not rise with the fb delay at {volts} V")
        offsets.append(offset)
        gains.append(slope)
        print(f"vctrl {volts:.2f} V: gain {slope * 1e6:.1f} uA equivalent, zero charge at fb delay "
              f"{offset * 1e12:+.2f} ps", flush=True)
    if overlap is None:
        raise SimulationError("no overlap measured")
    figure("reset_overlap_ns", overlap * 1e9)
    figure("static_offset_ps", float(np.max(np.abs(offsets))) * 1e12)
    figure("pump_gain_ua", float(np.min(gains)) * 1e6)
    print(f"cpu_s = {ctx.cpu_seconds:.1f}", file=sys.stderr)


if __name__ == "__main__":
    main()
