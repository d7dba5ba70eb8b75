"""Duty detector trip points under mismatch"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import dutydet
import handrun
from spicerun import Context

ROOT = Path(__file__).resolve().parent.parent

# Device groups of the detector by instance name
GROUPS = {
    "preamp": r"x(amp\w+|rload\w+|rtail\w+)",
    "input": r"xinput[pn]",
    "latch": r"xcross\w+",
    "tail": r"xtail",
    "reset": r"xreset\w+",
    "clock": r"x(pull|lift|drive)clock\w*",
    "mux": r"x[np](pair|quad|octet|bus|straight|cross|amplified|direct)\w+",
    "select": r"x(pull|lift)(s[0-3]|swap)\w*|x[np]window\w*",
    "output": r"x(won|set|keep)\w+",
    "passive": r"x(r\d[pn]|c\d[pn]|ccompare[pn]|cdecide[pn]|rctrl|cctrl|rbottom|rlower|rupper|rtop|cedge\w+)",
}
KIT_DEVICE = re.compile(r"\s(sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)\s")


def quiet_models(folder):
    """A copy of the kit's models in which mm_ok=0 still draws each random number but scales it to nothing.

    The kit's own mm_ok=0 skips the draws, so every later device would get another sample.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for path in handrun.MODELS.iterdir():
        text = path.read_bytes()
        if path.name.endswith("_mismatch.lib"):
            text = text.replace(b"(mm_ok != 1 ? 0 : 1)", b"(mm_ok != 1 ? 1e30 : 1)")
        (folder / path.name).write_bytes(text)
    return folder


def quiet(netlist, groups):
    """The detector netlist with the kit's mismatch turned off in the given device groups."""
    pattern = re.compile(r"(?i)^(" + "|".join(GROUPS[group] for group in groups) + r")\s")
    lines = []
    for line in netlist.splitlines():
        if groups and pattern.match(line) and KIT_DEVICE.search(line + " "):
            body, _, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (f"  ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def staircase(step=3.0, reach=24.0, dwell=50e-9):
    """Trip points of swap state 0 from a slow staircase of offsets, up and then down.

    The search deck cannot measure a comparator with hysteresis, so this deck holds each offset for
    five decisions and reads the last two of them.
    """
    ctx = Context()
    levels = list(np.arange(-reach, reach + step / 2, step))
    levels += levels[::-1]
    start = 20e-9
    points, reads = [(0, -reach * 1e-3)], []
    for number, level in enumerate(levels):
        change = start + number * dwell
        points += [(change, points[-1][1]), (change + 0.1e-9, level * 1e-3)]
        reads.append([change + dwell - 2 * dutydet.CYCLE + 1e-9, change + dwell - dutydet.CYCLE + 1e-9])
    stop = start + len(levels) * dwell
    body = dutydet.common(ctx)
    body += dutydet.cml_input(2, 0.5, ctx.vdd, [], offset="offset")
    body += dutydet.static_inputs(ctx, [0, 1] + list(range(3, 10)))
    body += f"vctrlsource vctrlsource 0 {ctx.vdd / 2}\nrctrl vctrlsource vctrl 1k\ncctrl vctrl 0 4p\n"
    for port, changes in dutydet.code_changes([(0, 2)]).items():
        body += dutydet.logic_input(port, changes, ctx.vddl)
    body += dutydet.logic_input("swap", [], ctx.vddl)
    body += f"""
voffset offset 0 pwl({" ".join(f"{time:.9g} {value:.6g}" for time, value in points)})
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 100p
wrdata staircase.txt v(dec) v(offset)
.endc
"""
    (ctx.folder / "staircase.txt").unlink(missing_ok=True)
    ctx.run("dutydet_staircase", ctx.deck("Duty detector offset staircase", body))
    wave = dutydet.table(ctx.folder / "staircase.txt")
    ups, downs = [], []
    half = len(levels) // 2
    for number, (level, times) in enumerate(zip(levels, reads)):
        high = all(np.interp(times, wave["time"], wave["v(dec)"]) > ctx.vddl / 2)
        (ups if number < half else downs).append((level, high))
        print(f"offset {level:+6.1f} mV ({'up' if number < half else 'down'}): dec {int(high)}", file=sys.stderr)
    # The up trip is the first level that reads high, the down trip the first that reads low
    up = next((level for level, high in ups if high), None)
    down = next((level for level, high in downs if not high), None)
    if up is None or down is None:
        print("error: the staircase did not cross the trip point both ways", file=sys.stderr)
        sys.exit(1)
    print(f"trip_up_mv = {up:.6g}\ntrip_down_mv = {down:.6g}\ncpu_s = {ctx.cpu_seconds:.6g}", flush=True)


def run(corner, seed, folder, groups, models, mode="search", step=3.0, reach=24.0, repeats=6, netlist=None):
    """One search deck at a corner and seed; the bench's figures as a dict."""
    folder.mkdir(parents=True, exist_ok=True)
    header = handrun.header(corner, seed)
    if groups:
        header = header.replace(str(handrun.MODELS), str(models))
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(quiet(Path(netlist or ROOT / "spice" / "dutydet.spice").read_text(), groups))
    _, _, _, _, _, temp, vdd, vddl = handrun.CORNERS[corner]
    env = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner,
                        "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDL": str(vddl)}
    if seed is not None:
        env["SIGNOFF_SEED"] = str(seed)
    env |= {"STAIRCASE_STEP": str(step), "STAIRCASE_REACH": str(reach)}
    command = ["benches/dutydet.py", "--search", "--repeats", str(repeats)] if mode == "search" else ["benches/dutydet_mismatch.py", "--child"]
    done = subprocess.run([sys.executable, *command], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "search.log").write_text(done.stdout + done.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if mode != "search":
        if done.returncode or "trip_up_mv" not in figures:
            return {"error": (done.stdout + done.stderr).strip().splitlines()[-1]}
        return {name: float(value) for name, value in figures.items()}
    if done.returncode or "trip_direct_mv" not in figures:
        last = (done.stdout + done.stderr).strip().splitlines()[-1:]
        result = {"error": last[0] if last else f"exit {done.returncode}"}
        # Keep the last offsets of an unsettled search as a rough trip point
        for swap, offsets in re.findall(r"swap state (\d) \(offsets \[([^]]*)\]", done.stderr):
            result[f"rough{swap}"] = sum(map(float, offsets.split(","))) / len(offsets.split(","))
        for swap, trip in re.findall(r"(?m)^swap (\d): trip (\S+) mV", done.stderr):
            result[f"rough{swap}"] = float(trip)
        return result
    return {name: float(value) for name, value in figures.items()}


def seeds(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--seeds", default="1-8", help="a seed or a range such as 1-8")
    parser.add_argument("--quiet", default="", help="groups without mismatch: " + ", ".join(GROUPS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--dir", default="build/dutydet-mismatch")
    parser.add_argument("--staircase", action="store_true", help="read swap state 0 with an offset staircase")
    parser.add_argument("--nominal", action="store_true", help="run without mismatch")
    parser.add_argument("--repeats", type=int, default=6, help="search steps at the smallest step")
    parser.add_argument("--netlist", help="another detector netlist than spice/dutydet.spice")
    parser.add_argument("--step", type=float, default=3.0, help="staircase step in mV")
    parser.add_argument("--reach", type=float, default=24.0, help="staircase reach either side of zero in mV")
    parser.add_argument("--child", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.child:
        staircase(float(os.environ["STAIRCASE_STEP"]), float(os.environ["STAIRCASE_REACH"]))
        return
    groups = [group for group in args.quiet.split(",") if group]
    for group in groups:
        if group not in GROUPS:
            sys.exit(f"unknown group {group}")
    tag = (f"{Path(args.netlist).stem}-" if args.netlist else "") + ("staircase-" if args.staircase else f"repeats{args.repeats}-" if args.repeats != 6 else "") + ("all" if not groups else "quiet-" + "-".join(groups))
    mode = "staircase" if args.staircase else "search"
    numbers = [None] if args.nominal else seeds(args.seeds)
    jobs = [(corner, seed) for corner in args.corners.split(",") for seed in numbers]
    print(f"trip points of {len(jobs)} samples, mismatch in every group but: {', '.join(groups) or 'none'}",
          flush=True)

    models = quiet_models(ROOT / args.dir / "models") if groups else None

    # Run the samples two at a time
    def one(job):
        corner, seed = job
        folder = ROOT / args.dir / tag / f"{corner}-{seed or 'nominal'}"
        result = run(corner, seed, folder, groups, models, mode, args.step, args.reach, args.repeats, args.netlist)
        if "error" in result:
            rough = " / ".join(f"{result[key]:+.2f}" if key in result else "?" for key in ("rough0", "rough1"))
            print(f"{corner} seed {seed}: FAILED, {result['error']} (rough trip {rough} mV)", flush=True)
        elif mode == "staircase":
            print(f"{corner} seed {seed}: up trip {result['trip_up_mv']:+.1f} mV, down trip {result['trip_down_mv']:+.1f} mV, "
                  f"{result['cpu_s']:.0f} s CPU", flush=True)
        else:
            print(f"{corner} seed {seed}: trip {result['trip_direct_mv']:+.2f} / {result['trip_swapped_mv']:+.2f} mV, "
                  f"residual {result['residual_offset_pct']:.3f}%, {result['cpu_s']:.0f} s CPU", flush=True)
        return job, result

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(one, jobs))

    # Sum up each corner
    failed = False
    for corner in args.corners.split(","):
        kept = [results[(corner, seed)] for seed in numbers]
        good = [result for result in kept if "error" not in result]
        failed |= len(good) < len(kept)
        if good and mode == "staircase":
            continue
        if good:
            worst = max(result["raw_offset_mv"] for result in good)
            residual = max(result["residual_offset_pct"] for result in good)
            print(f"{corner}: worst raw offset {worst:.2f} mV, worst residual {residual:.3f}% "
                  f"over {len(good)} of {len(kept)} samples", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
