import numpy as np

from measure.waveform import checked, mean, window


def supply_energy(t, volts_list, currents_list, t0, t1):
    """Integral over [t0, t1] of the sum of v x i over the supplies, on the record's own time steps."""
    if len(volts_list) != len(currents_list) or not volts_list:
        raise ValueError("every supply needs one voltage and one current")
    t, *columns = checked(t, *volts_list, *currents_list)
    volts, currents = columns[: len(volts_list)], columns[len(volts_list):]
    power = sum(v * i for v, i in zip(volts, currents))
    times, values = window(t, power, t0, t1)
    return float(np.trapezoid(values, times))


def mean_current(t, i, t0, t1):
    """Average of i over [t0, t1]."""
    return mean(t, i, t0, t1)
