"""Flow bench: the logic through the stock OpenROAD flow, timed at slow and fast"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllmeasure import MeasurementError  # noqa: E402
from pllmeasure.flowreport import (check_lines, derate_pct, metric, metrics, route_violations,  # noqa: E402
                                   worst, worst_slacks)

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
PLATFORM_DIR = FLOW_HOME / "platforms" / PLATFORM
DESIGN = "pll_logic"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/pll_logic.sdc"
STA = ROOT / "flow/sta.tcl"
RULES = PLATFORM_DIR / "rcx_patterns.rules"
# Liberty and wire RC of each corner
# The RC factor scales the extraction rules' nominal wires to max RC at slow and min RC at fast.
CORNERS = {"slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
           "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89)}
TOOLS = ["make", "yosys", "openroad", "klayout"]
FLOW_MINUTES = 25
STA_MINUTES = 3

# CPU seconds of each step, children included
CPU = {}


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run(label, command, folder, env, minutes, log):
    """Run one step, record its CPU time and keep its output in log; a failed or stopped step raises."""
    start = os.times()
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, text=True,
                                  timeout=minutes * 60, env=env)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label} ran past {minutes} minutes; see {log}") from None
        finally:
            end = os.times()
            CPU[label] = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-30:])
        raise BenchError(f"{label} exited with {done.returncode} (log {log}):\n{tail}")


def read(path, what):
    """Text of a report that the flow or the timing runs must have written."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def flow(work, env):
    """The stock flow to the finished, routed design under work."""
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"PROJECT={ROOT}", "finish"]
    progress(f"flow: ORFS {FLOW_HOME}, {PLATFORM}, {DESIGN}, in {work}")
    run("orfs", command, work, env, FLOW_MINUTES, work / "flow.log")


def timing(work, results, env):
    """Each corner timed with its own Liberty alone; return {corner: (setup, hold, derate)}."""
    out = work / "sta"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    found = {}
    for corner, (liberty, factor) in CORNERS.items():
        corner_env = env | {"STA_CORNER": corner, "STA_LIBERTY": str(PLATFORM_DIR / "lib" / liberty),
                            "STA_ODB": str(results / "6_final.odb"), "STA_SDC": str(SDC), "STA_RULES": str(RULES),
                            "STA_RC_FACTOR": str(factor), "STA_OUT": str(out)}
        run(f"sta_{corner}", ["openroad", "-no_init", "-exit", str(STA)], work, corner_env, STA_MINUTES,
            out / f"{corner}.log")
        # A constraint that names nothing, or a parasitic that does not read, shows as a warning
        warned = [line for line in read(out / f"{corner}.log", f"{corner} timing log").splitlines()
                  if re.match(r"\s*(\[(WARNING|ERROR)|Warning:|Error:)", line)]
        if warned:
            raise BenchError(f"timing at {corner}: warnings in {out / (corner + '.log')}:\n" + "\n".join(warned[:20]))
        setup, hold = worst_slacks(read(out / f"{corner}.worst.rpt", f"{corner} slack report"), f"{corner}.worst.rpt")
        derate = derate_pct(read(out / f"{corner}.sdc", f"{corner} constraints as timed"), f"{corner}.sdc")
        # A broken slew, load or fanout limit, or a path left untimed, voids the slacks
        problems = check_lines(read(out / f"{corner}.checks.rpt", f"{corner} check report"))
        if problems:
            shown = "\n".join(problems[:20])
            raise BenchError(f"timing at {corner}: {len(problems)} lines in {out / (corner + '.checks.rpt')}:\n{shown}")
        progress(f"timing at {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns, derate {derate:g}%, "
                 f"no limit broken, nothing untimed")
        found[corner] = (setup, hold, derate)
    return found


def keep(work, results, reports, logs, folder):
    """Copy the reports that the figures come from into the sign-off run's folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*sorted((work / "sta").glob("*.rpt")), *sorted((work / "sta").glob("*.sdc")),
                 reports / "5_route_drc.rpt", reports / "6_finish.rpt",
                 logs / "5_2_route.json", logs / "6_report.json", work / "flow.log"]:
        if path.is_file():
            shutil.copy(path, folder / path.name)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")
    for path in (FLOW_HOME / "Makefile", PLATFORM_DIR / "config.mk", RULES, CONFIG, SDC, STA,
                 *(PLATFORM_DIR / "lib" / liberty for liberty, _ in CORNERS.values())):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # One core, as signoff gives each run; Yosys's abc needs a short TMPDIR
    env = os.environ | {"NUM_CORES": "1", "OMP_NUM_THREADS": "1", "TMPDIR": "/tmp"}

    flow(work, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow wrote no {name} in {results}")
    found = timing(work, results, env)

    route = metrics(read(logs / "5_2_route.json", "routing metrics"), "5_2_route.json")
    violations = route_violations(route, read(reports / "5_route_drc.rpt", "routing DRC report"), "5_2_route.json")
    final = metrics(read(logs / "6_report.json", "final metrics"), "6_report.json")
    die = metric(final, "finish__design__die__area", "6_report.json")
    cells = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    count = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    utilisation = metric(final, "finish__design__instance__utilization", "6_report.json")

    setup, setup_corner = worst({corner: value[0] for corner, value in found.items()}, "setup slack")
    hold, hold_corner = worst({corner: value[1] for corner, value in found.items()}, "hold slack")
    derate, _ = worst({corner: value[2] for corner, value in found.items()}, "derate")
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    if os.environ.get("SIGNOFF_DIR"):
        keep(work, results, reports, logs, Path(os.environ["SIGNOFF_DIR"]))

    for label, seconds in CPU.items():
        progress(f"{label}: {seconds:.1f} s CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {die:g}")
    for corner, (corner_setup, corner_hold, _) in found.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cell_area_um2 = {cells:g}")
    print(f"cells = {int(count)}")
    print(f"utilisation_pct = {utilisation * 100:.1f}")
    print(f"cpu_s = {sum(CPU.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
