from typing import NamedTuple

from measure.waveform import checked, crossings, window

FULL_SWING = 0.9


class GatePulse(NamedTuple):
    width: float
    top: float
    rise: float
    fall: float


def gate_pulse(t, v, vdd):
    """Width at vdd/2, top, and 10-90% rise and fall of the one gate pulse in v.

    v is taken against the bench's ground, so the levels are fractions of vdd
    and of the top rather than of the first sample. A pulse whose top stays
    below 90% of vdd has no width.
    """
    t, v = checked(t, v)
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} is not a positive number")

    half = vdd / 2
    ups = crossings(t, v, half, rising=True)
    downs = crossings(t, v, half, rising=False)
    if ups.size != 1 or downs.size != 1 or downs[0] < ups[0]:
        raise ValueError(f"expected one pulse, found {ups.size} rising and {downs.size} "
                         "falling crossings of vdd/2")
    up, down = ups[0], downs[0]

    inside = (t >= up) & (t <= down)
    top = float(v[inside].max()) if inside.any() else half
    if top < FULL_SWING * vdd:
        raise ValueError(f"the pulse tops out at {top:.3f} V, below {FULL_SWING:.0%} of "
                         f"{vdd:.3f} V, so it has no width")

    low, high = 0.1 * top, 0.9 * top
    rise_start = crossings(t, v, low, rising=True)
    rise_end = crossings(t, v, high, rising=True)
    fall_start = crossings(t, v, high, rising=False)
    fall_end = crossings(t, v, low, rising=False)
    rise_start, rise_end = rise_start[rise_start <= up], rise_end[rise_end >= up]
    fall_start, fall_end = fall_start[fall_start <= down], fall_end[fall_end >= down]
    if not (rise_start.size and rise_end.size and fall_start.size and fall_end.size):
        raise ValueError("the pulse does not pass 10% and 90% of its top on both edges")

    return GatePulse(
        width=float(down - up),
        top=top,
        rise=float(rise_end[0] - rise_start[-1]),
        fall=float(fall_end[0] - fall_start[-1]),
    )


def excursion_after(t, v, start):
    """Largest value of v from start to the end of the record."""
    t, v = checked(t, v)
    _, values = window(t, v, start, t[-1])
    return float(values.max())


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
