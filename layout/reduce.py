"""Reduce an extracted netlist"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DIFFUSION = ("ad", "as", "pd", "ps")
SUPPLIES = ("vss", "vdda", "vddl")
GROUND = "vss"
COUPLING_FLOOR = 0.1e-15
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def is_mos(line):
    words = line.split()
    return len(words) >= 6 and words[0].upper().startswith("X") and bool(MOS.match(words[5]))


def device(line):
    """Name, drain, gate, source, bulk, model and parameters of a MOS line, or None for any other line."""
    if not is_mos(line):
        return None
    words = line.split()
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"a MOS parameter without a value in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + DIFFUSION:
        if key not in params:
            raise NetlistError(f"a MOS without {key} in: {line}")
    if params.get("ng", "1") != "1":
        raise NetlistError(f"an extracted MOS with more than one finger in: {line}")
    return words[0], words[1:5], words[5], params


def merge(text):
    """Join the fingers that Magic extracts one by one into one device with ng each.

    Fingers of one device share gate, bulk, model, length and finger width, and their two
    diffusions join the same two nets in either order. A finger turned the other way brings its
    drain diffusion to the merged device's source, so its areas and perimeters are swapped. Every
    other line is kept as it is.
    """
    lines, groups = [], {}
    for line in text.splitlines():
        found = device(line)
        if found is None:
            lines.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], params["w"])
        if drain == source:
            key = (name,)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "l": params["l"],
                           "w": value(params["w"]), "ng": 0, "extra": {k: v for k, v in params.items()
                                                                      if k not in ("w", "l") + DIFFUSION},
                           **dict.fromkeys(DIFFUSION, 0.0)}
            lines.append(groups[key])
        group = groups[key]
        group["ng"] += 1
        turned = drain != group["nets"][0]
        for part in DIFFUSION:
            group[SWAPPED[part] if turned else part] += value(params[part])
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        extra = " ".join(f"{k}={v}" for k, v in line["extra"].items())
        out.append(f"{line['name']} {' '.join(line['nets'])} {line['model']} w={line['w'] * line['ng']:.6g} "
                   f"l={line['l']} ng={line['ng']} ad={line['ad']:.6g} as={line['as']:.6g} "
                   f"pd={line['pd']:.6g} ps={line['ps']:.6g} {extra}".rstrip())
    return "\n".join(out) + "\n"


def ground_coupling(text, floor=COUPLING_FLOOR):
    """Move every capacitor under floor between two signal nets to ground at both ends.

    Each net keeps its total capacitance, and only the coupling between the two nets is lost.
    Capacitors to a supply, and every larger one, are kept as they are.
    """
    out, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and not set(words[1:3]) & set(SUPPLIES):
            if value(words[3]) < floor:
                out += [f"{words[0]}a {words[1]} {GROUND} {words[3]}", f"{words[0]}b {words[2]} {GROUND} {words[3]}"]
                moved += 1
                continue
        out.append(line)
    return "\n".join(out) + "\n", moved


def main(source, target):
    text = Path(source).read_text()
    merged = merge(text)
    before = sum(1 for line in text.splitlines() if device(line))
    after = sum(1 for line in merged.splitlines() if is_mos(line))
    reduced, moved = ground_coupling(merged)
    Path(target).write_text(reduced)
    print(f"{source}: {before} MOS fingers merged into {after} devices, {moved} coupling capacitors under "
          f"{COUPLING_FLOOR * 1e15:g} fF grounded, in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED.spice REDUCED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as problem:
        sys.exit(f"reduce: {problem}")
