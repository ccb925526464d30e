"""Joins the fingers of an extracted netlist into the schematic's own instances.

Magic writes every finger of a multi-finger transistor as a device of its own, which makes a transient of the
drawn core about a hundred times slower than the schematic. The kit's MOS subcircuits put a fixed gate
resistance in each instance, so the fingers are joined into exactly the instances that the schematic has
(same model, nets and length, each with the schematic's finger count), with summed widths, junction areas and
perimeters. Joining them all into one instance put the whole cascode behind one gate resistance and cut its
current during the pulse by more than half. Every other line is kept as it is.

usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.sp OUT.spice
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


def key_of(drain, gate, source, bulk, model, length):
    return (model.lower(), gate, bulk, tuple(sorted((drain, source))), round(number(length) * 1e9, 1))


def schematic_instances(lines, name):
    """Finger counts of the schematic's instances of subcircuit `name`, by key."""
    inside, found = False, {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = MOS.match(line.split(";")[0].strip())
        if match:
            _, drain, gate, source, bulk, model, rest = match.groups()
            params = dict(re.findall(r"(\w+)=(\S+)", rest))
            key = key_of(drain, gate, source, bulk, model, params["l"])
            found.setdefault(key, []).append(int(float(params.get("ng", "1"))))
    if not found:
        raise ValueError(f"the schematic has no transistor in {name}")
    return found


def merge(lines, schematic):
    name = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
    if name is None:
        raise ValueError("the extracted netlist has no .subckt")
    instances = schematic_instances(schematic, name)
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(line.rstrip("\n"))
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(re.findall(r"(\w+)=(\S+)", rest))
        if "w" not in params or "l" not in params:
            raise ValueError(f"a transistor without w or l: {line.strip()}")
        if int(float(params.get("ng", "1"))) != 1 or float(params.get("m", "1")) != 1:
            raise ValueError(f"expected single fingers from the extraction: {line.strip()}")
        key = key_of(drain, gate, source, bulk, model, params["l"])
        group = groups.setdefault(key, {"fingers": [], "model": model, "length": params["l"], "ends": (drain, source)})
        group["fingers"].append({field: number(params.get(field, "0")) for field in SUMMED})

    out, placed, count = [], False, 0
    for line in kept:
        if line.lower().startswith(".ends") and not placed:
            for key, group in groups.items():
                if key not in instances:
                    raise ValueError(f"no schematic instance matches the extracted {group['model']} on {key[1:4]}")
                fingers, counts = group["fingers"], instances[key]
                if sum(counts) != len(fingers):
                    # fingers drawn differently from the schematic's: equal shares, as many instances
                    share = len(fingers) / len(counts)
                    counts = [round(share * (k + 1)) - round(share * k) for k in range(len(counts))]
                start = 0
                for fingers_here in counts:
                    chunk = fingers[start:start + fingers_here]
                    start += fingers_here
                    sizes = " ".join(f"{field}={sum(finger[field] for finger in chunk):.6g}" for field in SUMMED)
                    drain, source = group["ends"]
                    out.append(f"XM{count} {drain} {key[1]} {source} {key[2]} {group['model']} "
                               f"l={group['length']} ng={len(chunk)} {sizes}")
                    count += 1
            placed = True
        out.append(line)
    if not placed:
        raise ValueError("the netlist has no .ends")
    if not groups:
        raise ValueError("no transistor found")
    return out


def main():
    if len(sys.argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as file:
            lines = file.readlines()
        with open(sys.argv[2]) as file:
            schematic = file.readlines()
        out = merge(lines, schematic)
    except (OSError, ValueError, KeyError, StopIteration) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(sys.argv[3], "w") as file:
        file.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
