import math
import re

import numpy as np

from measure.post import run_folder
from measure.waveform import checked, crossings

DC_FILE = "awake_dc.txt"
NODES = ("vgc", "vdrv", "vcn")
WITNESSES = ("en", "bias_en")
AWAKE_SHARE = 0.9
SWEEP_END = 1e-3

LINE = re.compile(r"(\w+)\s*=\s*(\S+)")


def read_dc(vdd, name=DC_FILE):
    """DC levels of vgc, vdrv and vcn at the last point of the deck's sweep of EN up to VDD."""
    path = run_folder() / name
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error

    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in (*NODES, *WITNESSES):
            raise ValueError(f"{path}: cannot read {line.strip()!r}")
        node, word = match.groups()
        if node in values:
            raise ValueError(f"{path}: {node} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: {node} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {node} is not finite")
        values[node] = value

    # print writes nothing when the sweep left no vectors, and a sweep that stops early ends below VDD
    missing = [node for node in (*WITNESSES, *NODES) if node not in values]
    if missing:
        raise ValueError(f"{path}: no operating point for {', '.join(missing)}")
    if abs(values["en"] - vdd) > SWEEP_END * vdd:
        raise ValueError(f"the sweep of EN ends at {values['en']:.4g} V, not at VDD")
    if values["bias_en"] < AWAKE_SHARE * vdd:
        raise ValueError(f"bias_en is at {values['bias_en']:.4g} V in the operating point, so the macro was asleep")
    for node in NODES:
        if not values[node] > 0:
            raise ValueError(f"{node} is at {values[node]:.4g} V in the operating point")
    return {node: values[node] for node in NODES}


def dc_distances(t, levels, instant, dc):
    """Distance of each node from its DC level at `instant`, in percent, as NODE_dc_pct."""
    if not t[0] <= instant <= t[-1]:
        raise ValueError(f"{instant:.6g} s is outside the record")
    return {f"{node}_dc_pct": 100 * abs(float(np.interp(instant, t, levels[node])) - dc[node]) / dc[node]
            for node in NODES}


def worst_dc_distances(t, levels, instants, dc):
    """The largest distance of each node over several instants."""
    if len(instants) == 0:
        raise ValueError("no instant to judge the bias at")
    each = [dc_distances(t, levels, instant, dc) for instant in instants]
    return {name: max(distances[name] for distances in each) for name in each[0]}


def check_release(t, ready, vdd, before):
    """RDY must rise through VDD/2 before `before` and never fall back to the record's end."""
    t, ready = checked(t, ready)
    rises = crossings(t, ready, 0.5 * vdd, rising=True)
    if ready[0] >= 0.5 * vdd:
        raise ValueError("RDY is high at the start of the record")
    if rises.size == 0 or rises[0] >= before:
        raise ValueError(f"RDY is not high before {before:.6g} s")
    falls = crossings(t, ready, 0.5 * vdd, rising=False)
    if falls.size:
        raise ValueError(f"RDY falls at {falls[0]:.6g} s, after the release")
    return float(rises[0])
