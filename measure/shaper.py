from typing import NamedTuple

from measure.waveform import checked, crossings


class PulseShape(NamedTuple):
    width: float
    rise: float
    fall: float


def width_at_half(t, v):
    """Width at 50%, rise time (10-90%) and fall time (90-10%) of one positive pulse.

    The baseline is the first sample and the top is the peak.
    """
    t, v = checked(t, v)
    base = v[0]
    swing = v.max() - base
    if swing <= 0:
        raise ValueError("the signal never rises above its starting level")

    def level(share):
        return base + share * swing

    ups = crossings(t, v, level(0.5), rising=True)
    downs = crossings(t, v, level(0.5), rising=False)
    if ups.size != 1 or downs.size != 1 or downs[0] < ups[0]:
        raise ValueError(f"expected one pulse, found {ups.size} rising and {downs.size} "
                         "falling crossings of half height")
    up, down = ups[0], downs[0]

    rise_start = crossings(t, v, level(0.1), rising=True)
    rise_end = crossings(t, v, level(0.9), rising=True)
    fall_start = crossings(t, v, level(0.9), rising=False)
    fall_end = crossings(t, v, level(0.1), rising=False)
    rise_start, rise_end = rise_start[rise_start <= up], rise_end[rise_end >= up]
    fall_start, fall_end = fall_start[fall_start <= down], fall_end[fall_end >= down]
    if not (rise_start.size and rise_end.size and fall_start.size and fall_end.size):
        raise ValueError("the pulse does not pass 10% and 90% on both edges")

    return PulseShape(
        width=float(down - up),
        rise=float(rise_end[0] - rise_start[-1]),
        fall=float(fall_end[0] - fall_start[-1]),
    )


def time_above(t, v, level):
    """Total time that v spends above level, with each crossing interpolated."""
    t, v = checked(t, v)
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    edges = sorted([(x, 1) for x in up] + [(x, -1) for x in down])
    total, since = 0.0, t[0] if v[0] > level else None
    for when, sense in edges:
        if sense > 0:
            since = when
        elif since is not None:
            total += when - since
            since = None
    if since is not None:
        total += t[-1] - since
    return float(total)
