"""CPU time of each bench run"""
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(\S+): ([0-9.]+) s CPU$", re.M)


def main(folder):
    folder = Path(folder)
    logs = sorted(folder.glob("spec/*/*/command.log"))
    if not logs:
        print(f"cputime: no bench logs under {folder}/spec")
        return 1
    print(f"{'bench':<12} {'corner':<14} {'decks':>5} {'CPU s':>9}")
    for log in logs:
        runs = RUN.findall(log.read_text(errors="replace"))
        seconds = sum(float(value) for _, value in runs)
        bench, corner = log.parent.parent.name, log.parent.name
        print(f"{bench:<12} {corner:<14} {len(runs):>5} {seconds:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))
