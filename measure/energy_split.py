import sys

import numpy as np

from measure.energy import supply_energy
from measure.energy_post import PULSES, pulse_window
from measure.post import read, run


def measure():
    t, (trig, vdd, idd, *_) = read("energy.dat", 7)
    coil_t, (coil,) = read("coil.dat", 1)
    if coil_t.shape != t.shape or not np.allclose(coil_t, t, rtol=1e-9, atol=0):
        raise ValueError("the coil current and the supplies have different time steps")
    start, end = pulse_window(t, trig)

    # the supply's own current is negative when it delivers, the coil's is positive towards L1
    whole = supply_energy(t, [vdd], [-idd], start, end)
    through_l1 = supply_energy(t, [vdd], [coil], start, end)
    return {
        "l1_pj": 1e12 * through_l1 / PULSES,
        "vdd_rest_pj": 1e12 * (whole - through_l1) / PULSES,
    }


if __name__ == "__main__":
    sys.exit(run(measure))
