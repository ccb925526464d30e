"""Joins the fingers of an extracted netlist into one device per model, length and terminal set.

Magic writes every finger of a multi-finger transistor as a device of its own, which makes a transient of the
drawn core about a hundred times slower than the schematic. Parallel fingers with equal length, model and nets
become one instance with the summed width, ng set to the finger count and the summed junction areas and
perimeters. Every other line is kept as it is.

usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        found = MOS.match(line.strip())
        if not found:
            kept.append(line.rstrip("\n"))
            continue
        _, drain, gate, source, bulk, model, rest = found.groups()
        params = dict(re.findall(r"(\w+)=(\S+)", rest))
        if "w" not in params or "l" not in params:
            raise ValueError(f"a transistor without w or l: {line.strip()}")
        if int(float(params.get("ng", "1"))) != 1 or float(params.get("m", "1")) != 1:
            raise ValueError(f"expected single fingers from the extraction: {line.strip()}")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, params["l"])
        group = groups.setdefault(key, {"count": 0, **{name: 0.0 for name in SUMMED}, "first": (drain, source)})
        group["count"] += 1
        for name in SUMMED:
            group[name] += number(params.get(name, "0"))
    out = []
    placed = False
    for line in kept:
        if line.lower().startswith(".ends") and not placed:
            for k, ((model, gate, bulk, _, length), group) in enumerate(groups.items()):
                drain, source = group["first"]
                sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
                out.append(f"XM{k} {drain} {gate} {source} {bulk} {model} l={length} ng={group['count']} {sizes}")
            placed = True
        out.append(line)
    if not placed:
        raise ValueError("the netlist has no .ends")
    return out, groups


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as file:
            lines = file.readlines()
        out, groups = merge(lines)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not groups:
        print("merge_fingers: no transistor found", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as file:
        file.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
