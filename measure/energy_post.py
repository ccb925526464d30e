import sys

import numpy as np

from measure.energy import supply_energy
from measure.post import read, run
from measure.waveform import rising_edges

PULSES = 4

# the window closes this share of a period after the last trigger, so every
# pulse in it has rung down and the next trigger has not come
TAIL = 0.9


def pulse_window(t, trig):
    """Start and end of the last PULSES trigger periods."""
    edges = rising_edges(t, trig)
    if edges.size < PULSES + 1:
        raise ValueError(f"{edges.size} trigger edges, at least {PULSES + 1} needed")
    spacings = np.diff(edges[-PULSES - 1:])
    period = spacings.mean()
    if np.any(np.abs(spacings - period) > 0.01 * period):
        raise ValueError("the last trigger edges are not evenly spaced")

    end = edges[-1] + TAIL * period
    if end > t[-1]:
        raise ValueError(f"the record ends at {t[-1]:.6g} s, before the window's end at {end:.6g} s")
    return end - PULSES * period, end


def measure():
    t, (trig, *supplies) = read("energy.dat", 7)
    volts, currents = supplies[0::2], supplies[1::2]
    start, end = pulse_window(t, trig)

    # a supply that delivers power carries negative current in ngspice
    delivered = supply_energy(t, volts, [-i for i in currents], start, end)
    return {"pulse_pj": 1e12 * delivered / PULSES}


if __name__ == "__main__":
    sys.exit(run(measure))
