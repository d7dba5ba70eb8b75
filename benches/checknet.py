"""Block netlist rules"""
import re
import sys
from pathlib import Path

PORTS = {
    "ring": "vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn op0 op1 op2 op3 op4 on0 on1 on2 on3 on4",
    "replica": "vdda vss vbn iref",
    "buf": "vdda vss inp inn outp outn vbn t0 t1 t2 t3 t4",
    "tapbuf": "vdda vss inp inn outp outn vbn",
    "div2": "vdda vss ckp ckn qp qn vbn",
    "divload": "vdda vss inp inn vbn",
    "cml2cmos": "vdda vddl vss inp inn out vbn",
    "tspc": "vddl vss clk m0 m1 out",
    "pfd": "vddl vss ref fb up upb dn dnb",
    "cp": "vdda vddl vss up upb dn dnb iref u0 u1 u2 hold vctrl vcm",
    "lf": "vctrl vss",
    "oscillator": "vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn "
                  + " ".join(f"t{k}{b}" for k in range(10) for b in range(5)) + " "
                  + " ".join(f"out{k}{side}" for k in range(10) for side in "pn") + " tap0p tap0n",
    "dutydet": "vdda vddl vss " + " ".join(f"i{k}p i{k}n" for k in range(10)) + " vctrl s0 s1 s2 s3 swap clk dec",
}

KIT_DEVICES = {"npn13g2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos",
               "sg13_hv_nmos", "sg13_hv_pmos"}


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def check(path):
    """Return the faults of one block file."""
    path = Path(path)
    name = path.stem
    text = path.read_text()
    faults = []
    if not text.startswith("*") or len(text.splitlines()[0].split()) < 2:
        faults.append("the first line is not a title")
    lines = logical_lines(text)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    own = {head[1].lower() for head in heads}
    top = [head for head in heads if head[1] == name]
    if not top:
        faults.append(f"no .subckt {name}")
    elif name in PORTS:
        ports = [word for word in top[0][2:] if "=" not in word]
        if ports != PORTS[name].split():
            faults.append(f"ports {' '.join(ports)} differ from {PORTS[name]}")
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            if first not in (".subckt", ".ends", ".param"):
                faults.append(f"control line in a block: {line}")
            continue
        if first[0] in "vierbsewfgha":
            faults.append(f"ideal element in a block: {line}")
            continue
        if first[0] == "c" or first[0] == "l":
            if "wire" not in line_comment(text, words[0]):
                faults.append(f"plain capacitor without a wire-estimate comment: {line}")
            continue
        if first[0] == "x":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in own and re.search(r"(?i)\bm\s*=", line):
                faults.append(f"m= on an own subcircuit: {line}")
            if model not in own and model not in KIT_DEVICES and model not in PORTS and not model.startswith("sg13g2_"):
                faults.append(f"unknown device {model}: {line}")
            continue
        faults.append(f"unexpected line: {line}")
    return faults


def line_comment(text, device):
    """The comments on the line that defines a device, and the line above it."""
    lines = text.splitlines()
    for number, raw in enumerate(lines):
        if raw.split() and raw.split()[0] == device:
            above = lines[number - 1] if number else ""
            return (raw + " " + above).lower()
    return ""


def main(paths):
    total = 0
    for path in paths:
        faults = check(path)
        total += len(faults)
        print(f"{path}: {'ok' if not faults else str(len(faults)) + ' faults'}")
        for fault in faults:
            print(f"  {fault}")
    if not paths:
        print("no block files given")
        return 1
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
