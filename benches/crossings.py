"""Block benches at the corner crossings"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from handrun import CORNERS  # noqa: E402

CROSSINGS = ("cross_sc", "cross_fh")

# Each block's shortest bench: name, cells from spice/, command
BENCHES = {
    "divchain": ("replica,tapbuf,div2,cml2cmos", ["benches/divchain.py"]),
    "pfd": ("pfd,cp,lf", ["benches/pfd.py"]),
    "tspc": ("tspc,pfd", ["benches/tspc.py"]),
    "dutydet": ("dutydet", ["benches/dutydet.py"]),
    "buf": ("replica,buf,tapbuf,div2,divload,cml2cmos", ["benches/buf.py"]),
    "ring": ("ring,replica,buf,tapbuf,div2,divload", ["benches/ring.py"]),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def cpu_of_children():
    spent = os.times()
    return spent.children_user + spent.children_system


def run_bench(corner, name, folder, python):
    """Run one bench through handrun, echo and keep its output, and return its figures, CPU and exit code."""
    cells, command = BENCHES[name]
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    arguments = [python, "benches/handrun.py", "--corner", corner, "--dir", str(folder / name),
                 "--cells", cells, python, *command]
    figures = {}
    start_cpu, start_wall = cpu_of_children(), time.monotonic()
    with log.open("w") as kept:
        process = subprocess.Popen(arguments, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, bufsize=1)
        for line in process.stdout:
            kept.write(line)
            print(f"  [{corner} {name}] {line.rstrip()}", flush=True)
            found = FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = found.group(2)
        code = process.wait()
    cpu = cpu_of_children() - start_cpu
    wall = time.monotonic() - start_wall
    return figures, cpu, wall, code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--corners", default=",".join(CROSSINGS), help="corners, with commas between them")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    options = parser.parse_args()
    corners = options.corners.split(",")
    benches = options.benches.split(",")
    for corner in corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}; handrun knows {', '.join(sorted(CORNERS))}")
    for name in benches:
        if name not in BENCHES:
            parser.error(f"unknown bench {name}; the crossings run {', '.join(BENCHES)}")
    out = (ROOT / options.out).resolve()
    python = sys.executable

    # Run every bench at every corner, one simulation at a time
    results = []
    for corner in corners:
        mos, res, cap, hbt, dio, temp, vdd, vddl = CORNERS[corner]
        print(f"=== {corner}: mos_{mos} res_{res} cap_{cap} hbt_{hbt} dio_{dio}, {temp} C, "
              f"vdda {vdd} V, vddl {vddl} V", flush=True)
        for name in benches:
            print(f"=== {corner} {name}: running", flush=True)
            figures, cpu, wall, code = run_bench(corner, name, out / corner, python)
            state = "ran" if code == 0 else f"FAILED (exit code {code})"
            print(f"=== {corner} {name}: {state}, {cpu:.1f} s CPU, {wall:.0f} s wall", flush=True)
            results.append((corner, name, figures, cpu, code))

    # Summarise the figures and CPU time of each run, one file a corner
    lines = []
    for corner in corners:
        total = sum(cpu for c, _, _, cpu, _ in results if c == corner)
        block = [f"{corner}: {total:.1f} s CPU in all"]
        for c, name, figures, cpu, code in results:
            if c != corner:
                continue
            state = "ran" if code == 0 else f"FAILED (exit code {code})"
            block.append(f"  {name}: {state}, {cpu:.1f} s CPU")
            block += [f"    {key} = {value}" for key, value in figures.items()]
        (out / corner).mkdir(parents=True, exist_ok=True)
        (out / corner / "summary.txt").write_text("\n".join(block) + "\n")
        lines += block
    print("=== summary (also in summary.txt of each corner's folder)")
    print("\n".join(lines), flush=True)
    failed = [f"{corner} {name}" for corner, name, _, _, code in results if code != 0]
    if failed:
        print(f"=== benches that failed: {', '.join(failed)}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
