import sys

import numpy as np

from measure.energy import supply_energy
from measure.energy_post import COLUMNS, PULSES, pin_energies, pulse_window
from measure.post import read, run


def measure():
    t, columns = read("energy.dat", COLUMNS)
    trig, vdd = columns[0], columns[1]
    coil_t, (coil,) = read("coil.dat", 1)
    if coil_t.shape != t.shape or not np.allclose(coil_t, t, rtol=1e-9, atol=0):
        raise ValueError("the coil current and the supplies have different time steps")
    start, end = pulse_window(t, trig)

    # the coil's current is positive towards L1
    energies = pin_energies(t, columns, start, end)
    through_l1 = supply_energy(t, [vdd], [coil], start, end)
    return {
        "l1_pj": 1e12 * through_l1 / PULSES,
        "vdd_rest_pj": 1e12 * (energies["vdd"] - through_l1) / PULSES,
        "vcas_pj": 1e12 * energies["vcas"] / PULSES,
        "iref_pj": 1e12 * energies["iref"] / PULSES,
    }


if __name__ == "__main__":
    sys.exit(run(measure))
