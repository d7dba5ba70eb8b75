"""ngspice runs for benches"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllmeasure import read_table  # noqa: E402,F401
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


class Context:
    """Where a bench runs and what it includes, from signoff's environment."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff "
                                  f"or benches/handrun.py") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "2.5"))
        self.vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = 0.0

    def kit_cells(self):
        """The kit's standard cells less those that the netlist already defines."""
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        path = self.folder / "kit_cells.spice"
        kept, keep = [], True
        for line in STDCELLS.read_text().splitlines():
            head = re.match(r"(?i)\.subckt\s+(\S+)", line)
            if head:
                keep = head.group(1) not in defined
            if keep:
                kept.append(line)
            if re.match(r"(?i)\.ends", line):
                keep = True
        path.write_text("\n".join(kept) + "\n")
        return path

    def deck(self, title, body, includes=()):
        """A whole deck: title, corner header, cells, kit cells, extra files, then the body."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 f".include {self.kit_cells()}"]
        lines += [f".include {ROOT / name}" for name in includes]
        return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"

    def run(self, name, deck, minutes=30):
        """Run one deck in batch mode, one thread; return the log text."""
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        init += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / lib}" for lib in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        env = os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        print(f"running {name} ({self.corner})", file=sys.stderr, flush=True)
        start = os.times()
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=env,
                                  capture_output=True, text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} ran past {minutes} minutes") from None
        end = os.times()
        used = (end.children_user - start.children_user) + (end.children_system - start.children_system)
        self.cpu_seconds += used
        text = done.stdout + done.stderr
        log.write_text(text)
        print(f"{name}: {used:.1f} s CPU", file=sys.stderr, flush=True)
        check_log(name, text, done.returncode)
        return text


FATAL = re.compile(r"(?im)^.*(error|singular matrix|timestep too small|could not find|"
                   r"unknown subckt|no such|aborted|fatal).*$")
HARMLESS = re.compile(r"(?i)(warning|error\(s\) in .spiceinit)")


def check_log(name, text, code):
    """Raise on a non-zero exit or any error line in the log."""
    bad = [match.group(0) for match in FATAL.finditer(text) if not HARMLESS.search(match.group(0))]
    if code != 0 or bad:
        detail = "\n".join(bad[:10]) or f"exit code {code}"
        raise SimulationError(f"{name} failed:\n{detail}")


def figure(name, value, unit=""):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)
