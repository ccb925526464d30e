import sys

import numpy as np

from measure.awake import check_release, read_dc, worst_dc_distances
from measure.energy import supply_energy
from measure.post import read, run, setting
from measure.pulse_post import LEAD
from measure.waveform import rising_edges

PULSES = 4
COLUMNS = 11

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


def pin_energies(t, columns, start, end):
    """Energy into the VDD, VCAS and IREF pins over [start, end].

    IREF is counted as its pin current times the reference supply, which leaves the bench mirror's
    own diode leg out.
    """
    _, vdd, idd, vcas, icas, vref, iref, *_ = columns
    # a supply that delivers power carries negative current in ngspice, and viref reads the pin current as positive
    return {
        "vdd": supply_energy(t, [vdd], [-idd], start, end),
        "vcas": supply_energy(t, [vcas], [-icas], start, end),
        "iref": supply_energy(t, [vref], [iref], start, end),
    }


def measure():
    t, columns = read("energy.dat", COLUMNS)
    trig, ready, cascode, supply, bias = columns[0], *columns[7:]
    vdd = setting("VDD")
    dc = read_dc(vdd)

    start, end = pulse_window(t, trig)
    edges = rising_edges(t, trig)
    check_release(t, ready, vdd, edges[-PULSES - 1])
    counted = edges[-PULSES:]

    energies = pin_energies(t, columns, start, end)
    return {
        "pulse_pj": 1e12 * sum(energies.values()) / PULSES,
        **worst_dc_distances(t, {"vgc": cascode, "vdrv": supply, "vcn": bias}, counted - LEAD, dc),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
