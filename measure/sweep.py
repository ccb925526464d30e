import numpy as np

from measure.pulse import inband_fraction
from measure.waveform import checked


def optimum_load(loads_ohm, energies_j):
    """Load at the vertex of the parabola through the highest energy and its neighbours, in log(load)."""
    loads = np.asarray(loads_ohm, dtype=float)
    energies = np.asarray(energies_j, dtype=float)
    if loads.ndim != 1 or loads.shape != energies.shape:
        raise ValueError("loads and energies differ in length")
    if loads.size < 3:
        raise ValueError("an optimum needs at least three loads")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(energies))):
        raise ValueError("a load or energy is not finite")
    if loads[0] <= 0 or not np.all(np.diff(loads) > 0):
        raise ValueError("loads must be positive and increase strictly")

    peak = int(np.argmax(energies))
    if energies[peak] in (energies[0], energies[-1]):
        raise ValueError("the energy peaks at an end of the sweep")

    (x0, x1, x2), (y0, y1, y2) = np.log(loads[peak - 1: peak + 2]), energies[peak - 1: peak + 2]
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        raise ValueError("the three energies around the peak are equal")
    return float(np.exp(x1 - 0.5 * numerator / denominator))


def load_energy(t, v, r_ohm):
    """Energy into a resistor from its voltage, whole and within 3.1 to 10.6 GHz, in joules."""
    if not (np.isfinite(r_ohm) and r_ohm > 0):
        raise ValueError(f"load {r_ohm!r} is not a positive resistance")
    t, v = checked(t, v)
    whole = float(np.trapezoid(v**2, t) / r_ohm)
    if whole <= 0:
        raise ValueError("no energy reached the load")
    return whole, whole * inband_fraction(t, v)
