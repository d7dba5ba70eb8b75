"""Run a bench by hand, outside signoff"""
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
# MOS, RES, CAP, HBT and diode sections, temperature, vdda and vddl
# The crossings put the passives against the transistors at the low supply. The kit's diode
# library has only tt, ss and ff sections, so the diodes follow the MOS corner.
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 27, 2.5, 1.2),
    "slow": ("ss", "wcs", "wcs", "wcs", "ss", 125, 2.375, 1.14),
    "fast": ("ff", "bcs", "bcs", "bcs", "ff", -40, 2.625, 1.26),
    "cross_sc": ("ss", "bcs", "bcs", "wcs", "ss", -40, 2.375, 1.14),
    "cross_fh": ("ff", "wcs", "wcs", "bcs", "ff", 125, 2.375, 1.14),
}


def header(corner, seed=None):
    """Corner sections, with the kit's mismatch sections and a seed when one is given."""
    mos, res, cap, hbt, dio, temp, vdd, vddl = CORNERS[corner]
    hbt = "hbt_typ" if hbt == "typ" else f"hbt_{hbt}"
    drawn = "" if seed is None else "_mismatch"
    lines = [f"* {corner}" + ("" if seed is None else f" mismatch seed {seed}"),
             f".lib {MODELS}/cornerMOSlv.lib mos_{mos}{drawn}",
             f".lib {MODELS}/cornerMOShv.lib mos_{mos}{drawn}",
             f".lib {MODELS}/cornerRES.lib res_{res}{drawn}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}{drawn}",
             f".lib {MODELS}/cornerHBT.lib {hbt}{drawn}",
             f".lib {MODELS}/cornerDIO.lib dio_{dio}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}", f".param vddl={vddl}", ""])


def netlist(cell):
    """A cell's netlist as signoff simulates it: the extraction that signoff/pll.toml names for a drawn cell."""
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    drawn = {entry["name"]: entry["extracted"] for entry in config.get("cell", []) if "extracted" in entry}
    if cell not in drawn:
        return ROOT / "spice" / f"{cell}.spice"
    path = ROOT / drawn[cell]
    if not path.is_file():
        sys.exit(f"handrun: {path} is missing; make extract writes it")
    print(f"handrun: {cell} from {drawn[cell]}", file=sys.stderr)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--cells", required=True, help="comma-separated cells, drawn ones extracted")
    parser.add_argument("--seed", type=int, help="mismatch sample: the kit's mismatch sections with this seed")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(args.corner, args.seed))
    cells = "".join(netlist(name).read_text() for name in args.cells.split(","))
    (folder / "cells.spice").write_text(cells)
    _, _, _, _, _, temp, vdd, vddl = CORNERS[args.corner]
    env = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": args.corner,
                        "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDL": str(vddl)}
    if args.seed is not None:
        env["SIGNOFF_SEED"] = str(args.seed)
    sys.exit(subprocess.run(args.command, cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()
