"""ngspice runs for benches"""
import os
import re
import queue
import subprocess
import sys
import threading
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

    def prepare(self, name, deck, osdi=()):
        """Write the deck and a .spiceinit that loads the kit's and the given compiled models."""
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        init += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / lib}" for lib in OSDI]
        init += [f"osdi {ROOT / lib}" for lib in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        return path, os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}

    def session(self, name, deck, minutes=60, osdi=()):
        """An interactive ngspice that a bench steers between pauses of one transient."""
        return Session(self, name, deck, minutes, osdi)

    def run(self, name, deck, minutes=30, osdi=()):
        """Run one deck in batch mode, one thread; return the log text."""
        path, env = self.prepare(name, deck, osdi)
        log = self.folder / f"{name}.log"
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


class Session:
    """ngspice in pipe mode: load a deck, run its transient in pieces, read and alter between them.

    Each command is followed by an echo of a marker, and the reply is everything printed before the
    marker comes back. Every reply is checked for errors, and the whole session has one time limit.
    """

    def __init__(self, ctx, name, deck, minutes, osdi):
        self.ctx, self.name = ctx, name
        path, env = ctx.prepare(name, deck, osdi)
        self.log = ctx.folder / f"{name}.log"
        self.text = []
        self.deadline = time.monotonic() + minutes * 60
        self.minutes = minutes
        self.started = os.times()
        self.count = 0
        self.running = False
        self.finished = False
        self.stopped = None
        self.stalls = 0
        print(f"running {name} ({ctx.corner}) interactively", file=sys.stderr, flush=True)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=ctx.folder, env=env, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command(f"source {path.name}")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Send commands and return what they printed; raise on an error line or a dead process."""
        self.count += 1
        marker = f"@@reply{self.count}@@"
        for line in (*commands, f"echo {marker}"):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        reply = []
        while True:
            left = self.deadline - time.monotonic()
            if left <= 0:
                self.process.kill()
                raise SimulationError(f"{self.name} ran past {self.minutes} minutes")
            try:
                line = self.lines.get(timeout=left)
            except queue.Empty:
                continue
            if line is None:
                self._finish()
                raise SimulationError(f"{self.name}: ngspice ended during: {'; '.join(commands)}")
            if line.strip() == marker:
                break
            reply.append(line)
        text = "".join(reply)
        self.text.append(text)
        check_log(self.name, text, 0)
        return text

    def advance(self, until, retry_stall=False):
        """Run or resume the transient until just past the given time.

        With retry_stall, a resume that stalls on its first step at the last stop point is resumed once
        more. After an alter, ngspice-45 can give up on the first step of a later resume with "timestep
        too small". The next resume then restarts the transient from time zero with the altered values
        in force, so the data up to the stop comes from one fresh run at the present values.
        """
        try:
            self.command("delete all", f"stop when time > {until:.6e}", "resume" if self.running else "run")
        except SimulationError as problem:
            stalled = STALL.search(str(problem))
            if not (retry_stall and self.running and stalled and self.stopped is not None
                    and abs(float(stalled.group(1)) - self.stopped) < STALL_WINDOW):
                raise
            print(f"{self.name}: resume stalled at {float(stalled.group(1)) * 1e9:.5f} ns, restarted from time zero",
                  file=sys.stderr, flush=True)
            self.stalls += 1
            self.command("resume")
        self.running = True
        self.stopped = until

    def table(self, vectors, file_name):
        """Write the vectors so far and read them back."""
        self.command("set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                     f"wrdata {file_name} {' '.join(vectors)}")
        return read_table(self.ctx.folder / file_name)

    def close(self):
        """Quit, account the CPU time, and keep the log."""
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        self._finish()

    def _finish(self):
        if self.finished:
            return
        self.finished = True
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        end = os.times()
        used = (end.children_user - self.started.children_user) + (end.children_system - self.started.children_system)
        self.ctx.cpu_seconds += used
        self.log.write_text("".join(self.text))
        print(f"{self.name}: {used:.1f} s CPU", file=sys.stderr, flush=True)


FATAL = re.compile(r"(?im)^.*(error|singular matrix|timestep too small|could not find|"
                   r"unknown subckt|no such|aborted|fatal).*$")
STALL = re.compile(r"(?i)timestep too small; time = ([-+0-9.e]+)")
STALL_WINDOW = 1e-12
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
