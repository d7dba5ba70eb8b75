"""CPU time of each bench run"""
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(\S+): ([0-9.]+) s CPU$", re.M)

# Budget of one run in CPU-minutes, from the architecture's run-time table
# The drawn blocks' configuration has 5 minutes in all for its three corners of each bench.
BUDGETS = {"ring": 10, "model": 9, "loop": 24, "duty": 2.8, "spacing": 2, "logic": 1, "flow": 10,
           "freerun": 1.5, "replica": 0.1}

# Budget in CPU-minutes that benches share over all their runs
SHARED = {("divchain", "pfd", "tspc", "dutydet"): 16}
LIMIT_MINUTES = 240


def whole(path):
    """CPU time of the whole of CI, from the second line of the shell's `times` (its children)."""
    lines = Path(path).read_text().split("\n")
    found = re.findall(r"(\d+)m([0-9.]+)s", lines[1] if len(lines) > 1 else "")
    if len(found) != 2:
        print(f"cputime: no children's times in {path}")
        return 1
    minutes = sum(int(m) + float(s) / 60 for m, s in found)
    verdict = "within" if minutes <= LIMIT_MINUTES else "OVER"
    print(f"whole CI: {minutes:.1f} CPU-minutes, build, tests, sign-off and planted faults included; "
          f"{verdict} the {LIMIT_MINUTES}-minute budget")
    return 0


def main(folder):
    folder = Path(folder)
    logs = sorted(folder.glob("spec/*/*/command.log"))
    if not logs:
        print(f"cputime: no bench logs under {folder}/spec")
        return 1
    print(f"{'bench':<12} {'corner':<14} {'decks':>5} {'CPU s':>9} {'budget s':>9}")
    total = 0.0
    shared = dict.fromkeys(SHARED, 0.0)
    for log in logs:
        runs = RUN.findall(log.read_text(errors="replace"))
        seconds = sum(float(value) for _, value in runs)
        total += seconds
        bench, corner = log.parent.parent.name, log.parent.name
        group = next((names for names in SHARED if bench in names), None)
        if group:
            shared[group] += seconds
            budget, flag = "shared", ""
        elif bench in BUDGETS:
            budget = f"{BUDGETS[bench] * 60:.0f}"
            flag = "" if seconds <= BUDGETS[bench] * 60 else "  over budget"
        else:
            budget, flag = "", "  no budget"
        print(f"{bench:<12} {corner:<14} {len(runs):>5} {seconds:>9.1f} {budget:>9}{flag}")

    # Report the shared budgets
    for names, minutes in SHARED.items():
        if shared[names]:
            verdict = "within" if shared[names] <= minutes * 60 else "over"
            print(f"{', '.join(names)}: {shared[names] / 60:.1f} CPU-minutes in all, {verdict} their {minutes}")
    print(f"total of these runs: {total / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--whole":
        sys.exit(whole(sys.argv[2]))
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))
