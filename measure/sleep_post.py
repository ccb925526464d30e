import sys

from measure.energy import mean_current
from measure.post import read, run
from measure.waveform import window

SPAN = 100e-9


def measure():
    t, (vdd, vcas, iref, pin) = read("sleep.dat", 4)
    end = t[-1]
    start = end - SPAN
    if start < t[0]:
        raise ValueError(f"the record lasts {end - t[0]:.6g} s, less than {SPAN:g} s")

    # a supply that delivers power carries negative current in ngspice, while
    # viref sits in series from the mirror to the pin and reads the pin current as positive
    drawn = {
        "idd_vdd_ua": -1e6 * mean_current(t, vdd, start, end),
        "idd_vcas_ua": -1e6 * mean_current(t, vcas, start, end),
        "iref_ua": 1e6 * mean_current(t, iref, start, end),
    }
    _, pin_volts = window(t, pin, start, end)

    return {
        **drawn,
        "idd_ua": sum(drawn.values()),
        "iref_pin_v": float(pin_volts.max()),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
