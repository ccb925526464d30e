import numpy as np

from measure.waveform import checked

SYNC_STAGES = 2
WAKE_CYCLES = 3


def crossings(t, v, level):
    """Times where v crosses level, by linear interpolation, as (rising, falling) lists."""
    t, v = checked(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for k in index:
        fraction = (level - v[k]) / (v[k + 1] - v[k])
        time = float(t[k] + fraction * (t[k + 1] - t[k]))
        (rising if above[k + 1] else falling).append(time)
    return rising, falling


def level_at(times, start_level, when):
    """Level of a signal that starts at start_level and toggles at each of times, just after when."""
    return bool(start_level) ^ (sum(1 for time in times if time <= when) % 2 == 1)


def releases(en_rising, en_falling, clock_rising, stop):
    """Release times the sequencer must give: the clock edge that ends the count after each rise of EN.

    Returns a list of (release, end), where end is the next fall of EN or stop.
    """
    edges_needed = SYNC_STAGES + WAKE_CYCLES
    windows = []
    for rise in en_rising:
        end = min([fall for fall in en_falling if fall > rise] + [stop])
        after = [edge for edge in clock_rising if edge > rise]
        if len(after) >= edges_needed and after[edges_needed - 1] < end:
            windows.append((after[edges_needed - 1], end))
    return windows


def expected_pulses(windows, trig_rising, trig_falling, trig_start):
    """One pulse at a release whose trigger is already high, and one at every rising trigger while released."""
    trig_edges = sorted(trig_rising + trig_falling)
    pulses = []
    for release, end in windows:
        if level_at(trig_edges, trig_start, release):
            pulses.append(release)
        pulses += [edge for edge in trig_rising if release < edge < end]
    return sorted(pulses)


def pulse_events(t, out, threshold, gap):
    """Pulses on the output, as (start, vpp): excursions beyond +-threshold, joined where closer than gap."""
    t, out = checked(t, out)
    if threshold <= 0 or gap <= 0:
        raise ValueError("threshold and gap must be positive")
    outside = np.nonzero(np.abs(out) > threshold)[0]
    events = []
    if outside.size == 0:
        return events
    groups = np.split(outside, np.nonzero(np.diff(t[outside]) > gap)[0] + 1)
    for group in groups:
        span = (t >= t[group[0]] - gap) & (t <= t[group[-1]] + gap)
        events.append((float(t[group[0]]), float(out[span].max() - out[span].min())))
    return events


def match(name, measured, expected, early, late):
    """Failures where an expected time has no measured one in [expected - early, expected + late], or one is left."""
    failures = []
    left = sorted(measured)
    for time in sorted(expected):
        inside = [m for m in left if time - early <= m <= time + late]
        if not inside:
            failures.append(f"{name}: none within {-early * 1e9:+.1f} to {late * 1e9:+.1f} ns of {time * 1e9:.2f} ns")
            continue
        left.remove(inside[0])
    failures += [f"{name}: unexpected at {m * 1e9:.2f} ns" for m in left]
    return failures
