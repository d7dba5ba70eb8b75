"""Logic bench: Icarus cases around the behavioural loop, reset test, d_cosim run and Yosys synthesis"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllmeasure import MeasurementError  # noqa: E402
from pllmeasure.logiclog import (case_names, case_result, cell_count, cosim_measures, latch_cells,  # noqa: E402
                                 reset_result, structure)

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests/logic"
PLANT = [BENCH / "loop_plant.sv", BENCH / "detector_plant.sv", BENCH / "logic_tb.sv"]
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
TOOLS = ["iverilog", "vvp", "yosys", "ngspice"]

# Levels that the d_cosim run must show, as 0 or 1 at the logic supply
COSIM = {"pump_u0": 1, "pump_u1": 0, "pump_u2": 1,
         "pump_r0": 1, "pump_r1": 0, "pump_r2": 1, "pump_r3": 0, "pump_r4": 0, "pump_r5": 0, "pump_r6": 0, "pump_r7": 0,
         "band_b0": 0, "band_b1": 0, "band_b2": 1, "band_b3": 0, "band_hold": 1, "band_s2": 1, "band_s3": 1,
         "band_r0": 0, "band_r1": 0, "band_r2": 1, "band_r3": 0, "band_r4": 0, "band_r5": 0, "band_r6": 1, "band_r7": 0,
         "clock_low": 0, "clock_high": 1}


# CPU seconds of each tool
CPU = {}


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run(label, command, folder, minutes=5, log=None):
    """Run one tool, record its CPU time, and return its output; a failed or stopped run raises."""
    start = os.times()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              env=os.environ | {"TMPDIR": "/tmp"})
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} ran past {minutes} minutes") from None
    end = os.times()
    used = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    text = done.stdout + done.stderr
    (folder / (log or f"{label}.log")).write_text(text)
    tool = command[0]
    CPU[tool] = CPU.get(tool, 0.0) + used
    if done.returncode != 0:
        raise BenchError(f"{label} exited with {done.returncode}:\n{text.strip()[-2000:]}")
    return text


def cases(folder):
    """Each case of the testbench in its own run; return (cases, failed cases, failed checks)."""
    run("iverilog_bench", ["iverilog", "-g2012", "-o", "logic_tb.vvp", "-s", "logic_tb",
                           *map(str, RTL), *map(str, PLANT)], folder)
    names = case_names(run("vvp_list", ["vvp", "-n", "logic_tb.vvp", "+list"], folder))
    failed_cases = failed_checks = 0
    for name in names:
        text = run(f"vvp_{name}", ["vvp", "-n", "logic_tb.vvp", f"+case={name}"], folder, log=f"case_{name}.log")
        passed, checks, failed, microseconds = case_result(text, name)
        progress(f"case {name}: {'PASS' if passed else 'FAIL'} ({checks} checks, {failed} failed, "
                 f"{microseconds:.1f} us simulated)")
        for line in text.splitlines():
            if line.startswith("  FAIL"):
                progress(line)
        failed_cases += not passed
        failed_checks += failed
    return len(names), failed_cases, failed_checks


def reset_test(folder):
    run("iverilog_reset", ["iverilog", "-g2012", "-o", "reset_tb.vvp", "-s", "reset_tb",
                           *map(str, RTL), str(BENCH / "reset_tb.sv")], folder)
    unknown, mismatches = reset_result(run("vvp_reset", ["vvp", "-n", "reset_tb.vvp"], folder))
    progress(f"reset test: {unknown} unknown output bits, {mismatches} wrapper mismatches")
    return unknown, mismatches


def cosim(folder):
    """The d_cosim wrapper in ngspice: a bus write and reads, checked at the logic levels."""
    run("iverilog_cosim", ["iverilog", "-g2012", "-o", "pll_logic_cosim.vvp", "-s", "pll_logic_cosim",
                           *map(str, RTL)], folder)
    shutil.copy(BENCH / "cosim.cir", folder / "cosim.cir")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    values = cosim_measures(run("ngspice_cosim", ["ngspice", "-b", "cosim.cir"], folder), list(COSIM))
    wrong = [name for name, level in COSIM.items() if (values[name] > 0.6) != bool(level)]
    progress(f"case cosim_wrapper: {'FAIL' if wrong else 'PASS'} ({len(COSIM)} levels"
             f"{', wrong: ' + ', '.join(wrong) if wrong else ''})")
    return not wrong


def synthesis(folder):
    """Yosys to the kit's cells; return the cell count and the latches found.

    read_slang turns a latch into a combinational loop, which abc would later break,
    so the structure is checked for loops and latch cells before mapping as well as after."""
    files = " ".join(str(path) for path in RTL)
    script = "; ".join([f"read_liberty -lib {LIBERTY}", f"read_slang {files} --top pll_logic",
                        "hierarchy -check -top pll_logic", "proc", "flatten", "opt_clean",
                        "tee -o structure.txt check",
                        "tee -a structure.txt select -count t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR*",
                        "synth -top pll_logic", f"dfflibmap -liberty {LIBERTY}",
                        f"abc -liberty {LIBERTY}", "opt_clean", "check -assert",
                        f"tee -o stat.txt stat -liberty {LIBERTY}"])
    run("yosys", ["yosys", "-q", "-p", script], folder)
    problems, latch_count = structure((folder / "structure.txt").read_text())
    total, cells = cell_count((folder / "stat.txt").read_text())
    mapped = {name: count for name, count in cells.items()
              if name in latch_cells(LIBERTY.read_text()) or "LATCH" in name.upper()}
    latches = problems + latch_count + sum(mapped.values())
    progress(f"synthesis: {total} cells; before mapping {problems} loops or other problems and "
             f"{latch_count} latch cells; after mapping {sum(mapped.values())} latch cells")
    return total, latches


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")
    if not LIBERTY.is_file():
        raise BenchError(f"{LIBERTY} is missing")
    if not RTL:
        raise BenchError("no RTL under rtl/")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    count, failed_cases, failed_checks = cases(folder)
    unknown, mismatches = reset_test(folder)
    cosim_ok = cosim(folder)
    cells, latches = synthesis(folder)

    # A wrapper that differs from the core, a failed d_cosim run or a latch or loop each count as a failure
    failures = failed_cases + (mismatches > 0) + (not cosim_ok) + (latches > 0)
    for tool, seconds in sorted(CPU.items()):
        progress(f"{tool}: {seconds:.1f} s CPU")
    print(f"failures = {failures}")
    print(f"cases = {count + 1}")
    print(f"failed_checks = {failed_checks}")
    print(f"unknown_after_reset = {unknown}")
    print(f"logic_cells = {cells}")
    print(f"latches = {latches}")
    print(f"cpu_s = {sum(CPU.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
