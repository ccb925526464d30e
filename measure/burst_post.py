import sys

import numpy as np

from measure.energy import supply_energy
from measure.post import read, run, setting
from measure.pulse import vpp
from measure.waveform import checked, rising_edges, window

PULSES = 30
PERIOD = 100e-9
SETTLED = 5
OFF = 0.02

# vgc is read this long before each trigger edge, clear of the edge's own coupling
BEFORE = 0.2e-9


def trigger_edges(t, trig):
    """Rising TRIG edges at the pin, checked to be at least PULSES and evenly PERIOD apart."""
    edges = rising_edges(t, trig)
    if edges.size < PULSES:
        raise ValueError(f"{edges.size} trigger edges, at least {PULSES} needed")
    if edges.size > 99:
        raise ValueError(f"{edges.size} trigger edges, at most 99 can be named")
    spacings = np.diff(edges)
    if np.any(np.abs(spacings - PERIOD) > 0.01 * PERIOD):
        worst = spacings[np.argmax(np.abs(spacings - PERIOD))]
        raise ValueError(f"trigger edges {1e9 * worst:.6g} ns apart, against {1e9 * PERIOD:.6g} ns")
    return edges


def check_release(t, ready, first, vdd):
    """RDY must be high at the first trigger and stay high to the end of the record."""
    t, ready = checked(t, ready)
    _, held = window(t, ready, first, t[-1])
    if held.min() < 0.5 * vdd:
        low = t[(t >= first) & (ready < 0.5 * vdd)]
        start = low[0] if low.size else first
        raise ValueError(f"RDY is low at {1e9 * start:.6g} ns, inside the burst")


def periods(t, edges):
    """(start, end) of the period that each trigger opens; the last one lasts PERIOD."""
    ends = np.append(edges[1:], edges[-1] + PERIOD)
    if ends[-1] > t[-1]:
        raise ValueError(f"the record ends at {1e9 * t[-1]:.6g} ns, before the last period's end "
                         f"at {1e9 * ends[-1]:.6g} ns")
    return list(zip(edges, ends))


def peak(t, y, start, end):
    _, values = window(t, y, start, end)
    return float(values.max())


def measure():
    t, (trig, ready, out, drain, middle, ground, cascode,
        vdd_pin, idd, vcas_pin, icas, vref, iref) = read("burst.dat", 13)
    vdd = setting("VDD")

    edges = trigger_edges(t, trig)
    check_release(t, ready, edges[0], vdd)
    spans = periods(t, edges)
    if edges[0] - BEFORE < t[0]:
        raise ValueError("the first trigger comes before the record starts")

    swings = np.array([vpp(t, out, start, end) for start, end in spans])
    short = [f"{index + 1:02d} ({swing:.3g} V)" for index, swing in enumerate(swings) if swing < vdd]
    if short:
        raise ValueError(f"pulses under the supply's {vdd:.3g} V peak to peak: {', '.join(short)}")

    # ngspice gives a supply that delivers a negative current, and viref's current flows into IREF
    energies = np.array([
        supply_energy(t, [vdd_pin, vcas_pin, vref], [-idd, -icas, iref], start, end)
        for start, end in spans
    ])
    if np.any(energies <= 0):
        index = int(np.argmin(energies))
        raise ValueError(f"period {index + 1:02d} takes {1e12 * energies[index]:.6g} pJ from the pins")

    low_side = np.array([peak(t, middle - ground, start, end) for start, end in spans])
    high_side = np.array([peak(t, drain - middle, start, end) for start, end in spans])
    gate = np.interp(edges - BEFORE, t, cascode - ground)

    figures = {}
    for index in range(edges.size):
        number = f"{index + 1:02d}"
        figures[f"vpp_{number}"] = float(swings[index])
        figures[f"vds_lv_{number}"] = float(low_side[index])
        figures[f"vds_hv_{number}"] = float(high_side[index])
        figures[f"vgc_{number}"] = float(gate[index])
        figures[f"energy_{number}"] = 1e12 * float(energies[index])

    settled = float(swings[-SETTLED:].mean())
    over = (low_side[1:] > low_side[0]) | (high_side[1:] > high_side[0])
    figures["vpp_settled_v"] = settled
    figures["vpp_off_count"] = int(np.count_nonzero(np.abs(swings - settled) > OFF * settled))
    figures["stress_over_first_count"] = int(np.count_nonzero(over))
    return figures


if __name__ == "__main__":
    sys.exit(run(measure))
