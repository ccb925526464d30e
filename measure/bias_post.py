import sys

import numpy as np

from measure.energy import mean_current
from measure.post import read, run, run_folder
from measure.waveform import checked, crossings, mean, read_operating_point

EARLY = 50e-9
LATE = 150e-9
SETTLE = 200e-9
SLEEP = 100e-9
# the bench supplies' bond inductors ring with the enable edge a few hundred ps before bias_en's half-way point
GUARD = 1e-9


def enable_edges(t, enable):
    """The one rising and the one falling edge of bias_en, at half its swing."""
    t, enable = checked(t, enable)
    if enable.max() - enable.min() < 0.5:
        raise ValueError("bias_en never switches")
    half = 0.5 * (enable.max() + enable.min())
    rises = crossings(t, enable, half, rising=True)
    falls = crossings(t, enable, half, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise ValueError(f"expected one wake-up and one sleep, found {len(rises)} rising "
                         f"and {len(falls)} falling edges of bias_en")
    return float(rises[0]), float(falls[0])


def sleep_current(t, current, spans):
    """The larger mean drawn current over the sleep spans, in uA."""
    return max(-1e6 * mean_current(t, current, start, end) for start, end in spans)


def dc_gate():
    """vgc from the operating point with bias_en high."""
    value, _middle = read_operating_point(run_folder() / "bias_op.dat", 2)
    if not value > 0:
        raise ValueError(f"vgc's dc value is {value:.6g} V")
    return value


def measure():
    settled = dc_gate()
    t, (enable, gate, middle, pin, vcn, vdd, vcas) = read("bias.dat", 7)
    wake, sleep = enable_edges(t, enable)
    if wake - GUARD - SLEEP < t[0] or sleep + SLEEP > t[-1]:
        raise ValueError("the record holds less than 100 ns of sleep before the wake-up or after it")
    if sleep - wake < LATE + SETTLE:
        raise ValueError(f"bias_en is high for only {1e9 * (sleep - wake):.6g} ns")

    settled_start = sleep - SETTLE

    def error_pct(delay):
        return 100 * abs(float(np.interp(wake + delay, t, gate)) - settled) / settled

    asleep = [(wake - GUARD - SLEEP, wake - GUARD), (t[-1] - SLEEP, t[-1])]
    return {
        "vgc_v": settled,
        "vgc_50ns_pct": error_pct(EARLY),
        "vgc_150ns_pct": error_pct(LATE),
        "mid_rest_v": mean(t, middle, settled_start, sleep),
        "iref_vcn_v": mean(t, pin - vcn, settled_start, sleep),
        "idd_on_ua": -1e6 * mean_current(t, vdd, settled_start, sleep),
        "icas_on_ua": -1e6 * mean_current(t, vcas, settled_start, sleep),
        "idd_off_ua": sleep_current(t, vdd, asleep),
        "icas_off_ua": sleep_current(t, vcas, asleep),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
